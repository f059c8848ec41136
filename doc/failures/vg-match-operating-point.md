# vg match lost its operating point with the new clock lines

## Symptom
After HOLD and ACQUIRE were added to ia_clock, the vg match bench of the review configuration (`vg_match --schematic`, nominal, run folder `build/logic-vgmatch`) stopped at tt with side=1: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice printed that the operating point could not be simulated. The other seven cases (tt with side=0, and slow, fast and cold with both sides) converged. The same bench on the circuit before the change converged at tt with side=1 after dynamic gmin stepping (drop_mv 19.3, ota_offset_uv 1.667).

## Cause
The two new outputs only follow tied inputs (HOLDD at VDD, ACQUIRED at VSS), so they change no solution. They add nodes and devices to the matrix, and with them the path that gmin stepping takes. The bench holds OUT through a servo of gain 1 on one floating vg node with gmin at 1e-15 S, so its operating point has little margin, and a different stepping path was enough to lose it.

## Fix
The bench sets a nodeset on every clock-cell output at the level that its tied inputs give (PV, PI and HOLD at VDD, the others at VSS). All eight nominal cases then converge, and tt with side=1 reads drop_mv 19.301 and ota_offset_uv 1.666, as before the change. The cases that converged without the nodeset moved by up to 0.05 mV in drop_mv with it (slow, side=1: 7.427 and 7.475 mV). That is within the solver's tolerance at reltol=1e-4 on a node near 0.3 V, but it is half of the 0.1 mV budget of the vg difference, so compare vg differences only between runs of one deck.
