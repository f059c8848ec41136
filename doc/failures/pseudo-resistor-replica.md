# Pseudo-resistor replica out of saturation

## Symptom
At fast process, 1.08 V and 70 C the noise at 4 kHz read 109.8 nV/rtHz with the extracted core (run `build/stage-before-noise`), of which the chains gave about 84 on the schematic. The VPR replica diode (48/20 um at 10 nA) sat at Vgs = Vds = 4.9 mV.

## Cause
At that crossing the NMOS threshold is so low that 10 nA flows in the replica near Vgs = 0. As a diode its Vds equals its Vgs, far below the 4 kT/q that saturation needs, so it passed only about 15 % of its saturated current at that gate level. VPR therefore settled about 6.5 times too high in conductance, and the chains ran at about 0.11 Gohm a side.

## Fix
The replica keeps its size and current and is no longer a diode. A follower (0.5/10 um in its own p-well, 100 nA) takes its drain to VPR, so the replica Vds is its Vgs plus the follower's Vgs. A 0.6 pF capacitor at the drain holds the loop well below the follower pole. The replica Vds reads 149 mV at the crossing (4 kT/q is 118 mV), and 218 to 408 mV at the corners (`devices` bench).

A smaller replica at a higher current density was tried, as was a self-cascode above the diode. A replica of 0.15 um fingers gave only 25 mV more Vgs at the crossing, because narrow NMOS have a much lower threshold here. A self-cascode cannot lift the Vds above the Vgs. Moving the chains and replica to a p-well at VSS added 10 to 40 mV of body effect, which is not enough.

Because the replica is now saturated at its designed current density, VPR sits 70 mV below VCI at the crossing, -23 mV at slow, 8 mV at tt and 63 mV at cold. Raising VPR to 0.15 V above VCI with the same chain resistance would need chains about 40 times weaker in W/L.

The noise at 4 kHz now reads 79.9 nV/rtHz at the crossing with the extracted core, and 59.5 to 68.8 at the four corners (runs `build/stage-noise-*`).
