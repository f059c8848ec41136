# Common mode and difference of vg

## Design
The amplifier inputs vgp and vgn are held at VCI by one chain of four NMOS pseudo-resistors a side (sg13_lv_nmos 1/20 um, isolated p-well at VCI). Their gates share the line VPR, which a replica (48/20 um, 192 times one chain) with its source on VCI sets from a copy of about 10 nA from the PMOS bias rail, so that the chain resistance follows a current and not a threshold. A follower lifts the replica's drain above VPR, so that the replica stays saturated at every corner (see the note on the pseudo-resistor replica). The far end of both chains is the node VCF. A small error amplifier in the bias block (PMOS pair of 2/2 um units, about 10 nA of tail) compares the mean of vgp and vgn with VCI and drives VCF. The chains then carry the pair's gate current out of vg with VCF below VCI, while the mean of vg stays at VCI.

Because VCF moves below VCI, every chain device has its source at or below its p-well and conducts more as the gate current grows. With the far end tied to VCI instead, the same chain saturates near kT/q over its resistance (about 50 pA) in the direction of the gate current.

While EN is low, VPR, VCF and VCI are pulled to VSS, and SETTLE holds vg at VCI, so every chain gate sits at the level of its channel and vg has a DC path.

| Device | Size | Purpose |
|---|---|---|
| xmn_pseudo_p1..p4, n1..n4 | NMOS 1/20 um, p-well at VCI | chains, 0.6 to 0.9 Gohm a side, 1.8 Gohm at cold |
| xmn_pr | NMOS 48/20 um, ng=4, p-well at VCI | replica for VPR |
| xmp_pr | PMOS 1/40 um on VBP | replica current, about 10 nA |
| xmn_pr_follow, xmn_pr_sink | NMOS 0.5/10 um in its own p-well, NMOS 0.43/40 um on VBN | follower from the replica drain to VPR, 100 nA |
| xc_pr_comp | cap_cmim 20/20 um | compensation of the replica loop |
| xmp_cm_tail | PMOS 1/40 um on VBP | error amplifier tail, about 10 nA |
| xmp_cm_gp, gn, r1, r2 | PMOS 2/2 um | sense pair, under 1 pA of gate current each |
| xmn_cm_mirror, xmn_cm_out | NMOS 1/10 um | mirror, diode on the VCI side |
| xmn_off_vcf, xmn_off_cm, xmn_off_vpr, xmn_off_pr | 0.3/0.13 um | off state |
| xmn_vci, xmn_vci_sink | NMOS 8/12 um on VCN, NMOS 0.43/40 um on VBN | VCI at the folding-node level (see the note on the first-stage headroom) |

## Limits
The mean of vg must stay within 50 mV of VCI at every corner. The difference vgp minus vgn adds to the amplifier's own offset, and both together must stay under 0.5 mV for the worst of 20 samples at cold and at slow. The pseudo-resistor share of the input-referred noise at 4 kHz must stay near 40 nV/rtHz or less, so that the noise row keeps 10 % margin once the amplifier alone gives 60 to 65 nV/rtHz.

## Results
Every figure below is from the schematic of commit 7d06ef8, before the OTA was resized and before the repair of the first-stage headroom (VCI from a current into rppd, the replica as a diode), with the options `method=gear reltol=1e-4 gmin=1e-15` and no node shunt. They have not been rerun on later circuits. The figures of the final circuit are in the design review (R5, C1).

The common shift and the difference come from the vg_level deck (normal mode, inputs at rest, 3.8 ms from EN), averaged over the four chopping periods after 2.75 ms, with nominal models (`signoff sim review/intcia_review.toml vg_level --corner tt,slow,fast,cold`). The noise is the noise row (`signoff sim signoff/intcia.toml noise`), and the chain share is the root sum of squares of the eight chain devices' output noise from the same `.noise` run, referred to the input.

| Corner | VCI (V) | Mean vg minus VCI (mV) | VCF minus VCI (mV) | vgp minus vgn (mV) | Noise (nV/rtHz) | Chain share (nV/rtHz) | Amplifier share (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.300 | -2.5 | -20.3 | 0.010 | 77.4 | 29.8 | 70.5 |
| slow | 0.327 | -4.1 | -11.0 | 0.008 | 86.2 | 29.5 | 78.4 |
| fast | 0.274 | -1.4 | -29.7 | 0.014 | 79.9 | 39.6 | 68.9 |
| cold | 0.322 | -1.9 | -15.1 | 0.003 | 70.9 | 17.3 | 64.5 |

The error amplifier and the replica add under 3 nV/rtHz at every corner. With the amplifier alone at 65 nV/rtHz, the same chain and switch shares give 72 to 77 nV/rtHz. Note that the difference in the table is not yet settled, because it moves with the chain resistance times the 10 pF at vg (several ms). It read -0.15 to -0.24 mV over the period before.

The mismatch of the difference comes from the vg_match deck, a held operating point whose servo holds OUT at VREF through one input while the other input is balanced by its chain alone. It is run once with each side free for the same sample, and the difference of the two chain drops is vgp minus vgn (`make review-vg`, 20 samples at cold and at slow). The held amplifier offset (OUT minus VREF, choppers static) is printed beside it.

| Corner | Mean chain drop (mV) | Worst vg difference (mV) | Worst total with the amplifier (mV) | Samples over 0.5 mV |
|---|---|---|---|---|
| cold | 12.8 | 0.71 | 0.96 | 4 of 19 |
| slow | 6.1 | 0.35 | 0.65 | 3 of 19 |

The limit of 0.5 mV is not met, and at cold the vg difference alone passes it in 3 of 19 samples. At cold the chains read about 1.8 Gohm at the vg end, twice their value at tt, and the difference spreads by about 2.4 % of the chain drop a side. Lowering the resistance to meet the match at cold and slow would raise the chain share at fast above 40 nV/rtHz, because the fast gate current of 65 pA adds shot noise there. A gate-current source matched to the pair on each side, which would leave the chains with almost no drop, is the next step. The amplifier's own held offset reaches 0.69 mV at slow on its own. Two of the 80 runs gave no figure, one operating point failed (cold sample 11) and one settled at a rail (slow sample 17), and both are left out of the table.

## Node shunt
The shunt `rshunt=5e11` is gone. The gain and offset benches at tt with nominal models (`signoff sim signoff/intcia.toml gain offset --corner tt --samples 0`) read:

| Options | Gain at 100 Hz (dB) | Offset (uV) |
|---|---|---|
| without the shunt | 39.9501 | 15.105 |
| with `rshunt=5e11` | 39.9392 | 15.549 |

The offsets agree within 1 uV. The gains differ by 0.011 dB, just over 0.01 dB, and the figure without the shunt is the one that stands, because the shunt loads every high-impedance node of the circuit.

In that circuit the Ctest tee nodes in the input network sat between capacitors only. A minimum NMOS (0.15/0.13 um, gate, source and bulk at VSS, drain on the tee) gives each tee a DC path through its drain junction at the tee's rest level of 0 V. With it the noise row at tt read 77.4024 against 77.4009 nV/rtHz, and the operating point needed the same gmin stepping as without it. A chopping run with it was not made.

## Earlier attempts
Every figure below is from the schematic with nominal models.

| Attempt | vg from VCI without the shunt | Noise at 4 kHz, tt / slow / fast / cold (nV/rtHz) | Outcome |
|---|---|---|---|
| Eight PMOS 0.15/20 um a side, gates at VSS, n-well at VCI, with `rshunt=5e11` | 0.27 V at tt, 0.21 V at slow, 0.075 V at cold (held operating point, shunt included) | 77.6 / 84.4 / 95.6 / 69.4 | the shunt pulled vg down and hid the gate current |
| Same chains without the shunt | +27 mV at tt, +48 mV at slow, -1 mV at fast, no operating point at cold | 83.3 / 87.9 / 99.8 / none | no margin at fast, fails at cold |
| Four NMOS 1/20 um a side, gates from a replica on VCI, far end at VCI | +42 to +141 mV, fast worst | 74.8 / 85.4 / 74.6 / 70.6 | the chain saturates in the direction of the gate current |
| PMOS replica diode from VCI for the PMOS gates | none | none | the gate would sit below VSS at cold |
| Eight PMOS 0.15/150 um a side | none | 41 nV/rtHz a side at fast from the chain alone | the gate capacitance lets the unit nearest vg dominate at 4 kHz |
| PMOS gates at VCI/3 from a tap of the VCI resistor | +55 to +70 mV at tt, no operating point at slow and cold | none | too far from VCI, and the operating point fails |

## Operating point without the shunt
With the shunt removed, the held benches at cold found no operating point with the default gmin of 1e-12 S, although a DC sweep of temperature from 27 C down to 0 C reached the same circuit's solution. The same failure appeared with the earlier PMOS chains. With `gmin=1e-15` the operating point converges at every corner to the solution of the sweep (vgp 0.3327 V at cold in both), so the sign-off options are now `method=gear reltol=1e-4 gmin=1e-15`. Raising itl1 and the gmin and source stepping counts, skipping the first iterations or a 1000 Tohm shunt did not help.

A held operating point with the amplifier output tied to VREF through a 0 V source settles with vg about 0.25 V above VCI. The second stage then has no feedback, the first stage saturates, the pair's drains rise to its tail and its gate current grows to nanoamperes, more than the error amplifier can sink at VCF. The vg difference deck therefore keeps the held loop's servo on one input and reads the chain drop of the other.

## Rerun on the final circuit
`make review-vg` on the final circuit, with the resized and extracted OTA core, found no held operating point for 21 of the 40 runs at cold and 32 of the 40 at slow, so the vg_match deck was run again on the schematic of every block (`signoff sim review/intcia_review.toml vg_match --schematic --samples 20 --at side=1,0`, runs `build/review/vg-match-schematic` and `build/review/vg-match-schematic-ttfast`). Every one of the 160 operating points was found there.

| Corner | Worst vg difference (mV) | Worst held OTA offset (mV) | Worst total (mV) | Samples over 0.5 mV |
|---|---|---|---|---|
| tt | 0.83 | 0.51 | 0.77 | 5 of 20 |
| slow | 0.28 | 0.50 | 0.60 | 2 of 20 |
| fast | 1.20 | 0.53 | 1.14 | 8 of 20 |
| cold | 0.65 | 0.51 | 0.82 | 7 of 20 |

The budget of 0.5 mV is still missed, now at every corner, and the vg difference alone exceeds it at tt, fast and cold. The chain drop grows with the gate current (27 to 32 mV at fast, 13 to 17 mV at cold, 6 to 8 mV at slow), and the difference follows the chains' mismatch times that drop. The gate-current source matched to the pair remains the next step. The vg_level deck ran at every corner and put the mean of vg within 4.1 mV of VCI.

The OTA alone with its bias block (`make review-ripple`, first step) gave a worst held input offset of 0.42 mV at cold and 0.46 mV at slow over 20 samples, on the extracted core. One slow sample settled at the rail solution of the open-loop servo and gave no figure. A second draw of two samples at cold (`--seed 10`) read 0.53 and 0.76 mV, so the worst of 20 samples does not bound the amplifier's offset at 0.5 mV either.

## Effect on the output swing
The steady chopper ripple at OUT is 200 to 320 mV for every mV of equivalent offset at the OTA input (model, ripple per mV at each corner). With the worst sample of each corner the ten-second ECG records of `make ecg` put the ripple peak at 199, 121, 363 and 205 mV at tt, slow, fast and cold, and at fast the output with 1 mV R waves exceeds the 0.4 V swing budget by 62.5 mV. A 100 ms transistor run at cold with 0.42 mV at the OTA input (`make review-ripple`) settled near 85 mV peak, where the model gives 105 mV, so the model errs on the safe side there.
