# Common mode of vg and the pseudo-resistors

## Design
The amplifier inputs vgp and vgn are held at VCI by one chain of four NMOS pseudo-resistors a side (sg13_lv_nmos 1/20 um, isolated p-well at VCI). Their gates share the line VPR, which a replica diode (48/20 um, 192 times one chain) sets on VCI with a copy of about 10 nA from the PMOS bias rail, so that the chain resistance follows a current and not a threshold. The far end of both chains is the node VCF. A small error amplifier in the bias block (PMOS pair of 2/2 um units, about 10 nA of tail) compares the mean of vgp and vgn with VCI and drives VCF. The chains then carry the pair's gate current out of vg with VCF below VCI, while the mean of vg stays at VCI.

Because VCF moves below VCI, every chain device has its source at or below its p-well and conducts more as the gate current grows. With the far end tied to VCI instead, the same chain saturates near kT/q over its resistance (about 50 pA) in the direction of the gate current.

While EN is low, VPR is pulled to VDD and VCF to VSS, so vg follows VCF to VSS through the chains and has a DC path. The replica is opened by a series switch at the same time, so the pull-up draws no current.

| Device | Size | Purpose |
|---|---|---|
| xmn_pseudo_p1..p4, n1..n4 | NMOS 1/20 um, p-well at VCI | chains, near 0.5 Gohm a side at 1 mV |
| xmn_pr | NMOS 48/20 um, ng=4, p-well at VCI | replica diode for VPR |
| xmp_pr | PMOS 1/40 um on VBP | replica current, about 10 nA |
| xmn_pr_on | NMOS 1/0.13 um | opens the replica while off |
| xmp_cm_tail | PMOS 1/40 um on VBP | error amplifier tail, about 10 nA |
| xmp_cm_gp, gn, r1, r2 | PMOS 2/2 um | sense pair, under 1 pA of gate current each |
| xmn_cm_mirror, xmn_cm_out | NMOS 1/10 um | mirror, diode on the VCI side |
| xmn_off_vcf, xmn_off_cm, xmp_off_vpr | 0.3/0.13 um | off state |
| xr_vci | rppd 0.5/5160 um | VCI of 0.3 V with the replica current added |

## Limits
The mean of vg must stay within 50 mV of VCI at every corner. The difference vgp minus vgn adds to the amplifier's own offset, and both together must stay under 0.5 mV for the worst of 20 samples at cold and at slow. The pseudo-resistor share of the input-referred noise at 4 kHz must stay near 40 nV/rtHz or less, so that the noise row keeps 10 % margin once the amplifier alone gives 60 to 65 nV/rtHz.

## Results
RESULTS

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
