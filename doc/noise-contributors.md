# Noise contributors at 4 kHz

The table gives the largest input-referred contributors at 4 kHz with the choppers held, at fast (ff, 1.32 V, 0 C), the worst corner of the noise bench. The figures come from a scratch copy of the noise deck of `signoff sim signoff/intcia.toml noise --corner fast --out build/ota-runs/e2-held`, on the schematic, with per-device output noise printed from the noise plot and scaled by the ratio of input to output noise. Devices of one group are summed in power. The table was made on the circuit of commit 6269637, whose pseudo-resistors were PMOS chains with their gates at VSS, and has not been rerun since the chains became NMOS on a replica gate line (commit ed8dd70) and the OTA was resized.

| Group | Devices | nV/rtHz |
|---|---|---|
| pseudo-resistors | xfeedback xmp_pseudo chains | 66.4 |
| input pair | xota xmp_in, eight units | 55.0 |
| folding sinks | xota xmn_sink_p, xmn_sink_n | 18.0 |
| mirror | xota xmp_mirror_a, xmp_mirror_b | 12.9 |
| input chopper | xinput xmn_chop, xmp_chop | 6.5 |
| series switches | xinput xmn_series, xmp_series | 3.9 |
| bias | xbias xmp_vbn | 2.8 |
| total | | 89.4 |

The OTA's own share (pair, sinks, mirror and cascodes) is 59.3 nV/rtHz. The pair gives about equal parts of channel thermal and 1/f noise. The noise row reads 58.8 nV/rtHz at cold, 67.1 at tt, 70.9 at slow and 89.4 at fast, so the 90 nV/rtHz goal is met at fast by 0.6 nV/rtHz only, and the pseudo-resistors set the margin.
