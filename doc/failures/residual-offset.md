# Residual offset above 25 uV

## Symptom
The offset bench (input-short mode, chopping, mismatch) read 3.2 uV for one seed and 28.0 uV for another at tt, over the limit of 25 uV. After the first fix the sign-off run over 20 samples read up to 41.5 uV at tt and 50.3 uV at slow.

## Cause
The residual comes from the unchopped devices between the demodulating and mirror choppers. The NMOS cascodes set the levels of casc_d and casc_o, and the PMOS cascodes those of top_d and top_o. The demodulating chopper swaps the folding nodes between casc_d and casc_o every half period, so any difference between the two levels moves the charge of the folding-node capacitance into the output branch at each edge, always with the same sign. A difference comes from stage1 sitting away from the diode level (the cascodes then see different drain voltages) and from the Vth mismatch of the cascodes.

Each figure in the table below is from the offset bench at tt with nominal models (3.8 ms from EN, mean over four chopping periods from 2.75 ms), on the schematic of the landed circuit, with one change at a time in a scratch copy.

| Change | Residual offset |
|---|---|
| none | 15.3 uV, steady from 3 ms to 12 ms |
| normal mode with zero input instead of input-short | 15.4 uV |
| series units of the tee returned to VREF instead of VGP and VGN | 15.4 uV |
| ideal 1 Gohm resistors in place of the pseudo-resistors | 15.5 uV |
| mirror chopper gates driven by PIB and PI without the local inverters | 17.6 uV |
| 41 mV in series with the output-stage gates, stage1 raised by 41 mV | 1.5 uV |
| the same source at -41 mV | 29.5 uV |
| 1 mV in series with the gate of the output-side NMOS cascode | 27.8 uV (+12.5 uV per mV) |
| 1 mV in series with the gate of the output-side PMOS cascode | 18.4 uV (+3.1 uV per mV) |
| a 30/1 um PMOS cascode on each pair drain, gate at VSS | 9.6 uV |
| that cascode with 1 mV on the NMOS cascode gate | 16.3 uV (+6.7 uV per mV) |

Stage1 sat about 41 mV above the diode level, which gives the systematic part. With the kit's Vth mismatch an 8/2 um NMOS cascode has about 1.4 mV of sigma for the pair, which at 12.5 uV per mV matches the worst samples.

## Fix
The OTA now runs its cascode branches at 0.2 uA with the tail at 2.4 uA, so the sinks still carry 1.4 uA. The NMOS cascodes are 16/12 um (192 um2, about 0.28 mV of Vth sigma each), and their long channel keeps the drain level from moving Vgs (0.04 mV of casc_o minus casc_d at tt in the held operating point). The PMOS cascodes are 12/6 um. The output stage is sized so that stage1 sits within 5 mV of the diode level at every corner in the held operating point.

Output units of 16 um, the length of the mirror, gave the lowest residual (attempt 2), but the operating point with EN low then failed at cold (see the power-down operating point note). The output units are therefore 4 um long.

## Attempts

| Attempt | Change | Residual at tt without mismatch | Other corners without mismatch | Worst of samples |
|---|---|---|---|---|
| 1 | OTA cascodes from 4/1 um to 8/2 um | 18.4 uV to 15.1 uV (15.5 uV in run `base`) | not run | 41.5 uV of 20 at tt, 50.3 uV of 20 at slow |
| 2 | cascode branches at 0.2 uA, tail at 2.4 uA, NMOS cascodes 16/12 um, PMOS cascodes 12/6 um, mirror 12/16 um, output units 7.5/16 um at the mirror's current density and length | 1.4 uV (run `b1`) | 0.3 uV at slow, 2.5 uV at fast, cold stopped in the operating point | not run |
| 3 | as 2 with output and nulling units of 2/4 um | 4.6 uV (run `e1`) | 4.3 uV at slow, 6.4 uV at fast, cold stopped in the operating point | not run |
| 4 | as 3 with nulling units of 1.5/4 um | 4.6 uV (run `e2`) | 2.9 uV at cold, slow and fast not rerun | 0.39 to 6.19 uV over 5 samples at tt |
| 5 | as 4, drawn and extracted core with its power-down switches, pseudo-resistors held by the common-mode loop, no node shunt | 1.33 uV (sign-off run of the README) | 0.63 uV at slow | 12.1 uV of 20 at tt, 12.9 uV of 20 at slow |

Each run of attempts 1 to 4 is `signoff sim signoff/intcia.toml offset --corner C --samples 0 --out build/ota-runs/RUN`, on the schematic. In attempts 3 and 4 the systematic part was still above the 3 uV aim at tt, slow and fast. The extra residual between attempts 2 and 3 is not explained by stage1, which moved by less than 8 mV, so a further path through the output stage remains to be found with the 1 mV probe.

With attempt 5 the offset row is met with 49 % margin at slow, and the systematic part is under the 3 uV aim at tt and slow. The sign-off run does not take the systematic part at fast and cold. The decomposition of the worst mismatch sample has not been measured.
