# vg match lost its operating point with the new clock lines

## Symptom
After HOLD and ACQUIRE were added to ia_clock, the vg match bench of the review configuration (`vg_match --schematic`) lost operating points that it had found before. Nominal (run folder `build/logic-vgmatch`), tt with side=1 failed after dynamic gmin stepping, true gmin stepping and source stepping, while the other seven cases converged. With 20 mismatch samples at cold and slow (`build/logic-vgmatch-mc`), 4 of the 80 runs found no operating point (cold sample 7 on both sides, slow samples 7 and 12 with side=1), and slow samples 4 and 10 with side=0 converged to VCI at -0.82 V and OUT half a volt below VREF. The circuit before the change converged in all 80 runs and all 8 nominal cases.

## Cause
The two new outputs only follow tied inputs (HOLDD at VDD, ACQUIRED at VSS), so they change no solution, but they add nodes to the matrix and change the path of gmin stepping. They also add devices ahead of ia_input, ia_feedback and ia_ota in the netlist, so every mismatch sample draws new values for those blocks from the same seed (slow, side=1, sample 1: OTA offset 89 uV before and -236 uV after, with VCI unchanged at 0.332979 V). The bench holds OUT through a servo of gain 1 on one floating vg node with gmin at 1e-15 S, and its operating point has little margin, so both changes were enough to lose it.

## Fix
The bench sets a nodeset on HOLD (VDD), ACQUIRE (VSS) and VCI (0.3 V). A nodeset on the two new lines alone recovered the four failed runs but not the two with VCI at -0.82 V, and a nodeset on every clock-cell output lost other samples. With the three nodesets all eight nominal cases converge, and tt with side=1 reads drop_mv 19.275 and ota_offset_uv 1.667, against 19.3 and 1.667 before the change. The mismatch run then converges in 78 of its 80 runs. Cold samples 2 and 7 with side=0 still find no operating point, and they stay open, because each nodeset tried so far loses a different pair of draws.

The nominal drop at slow differs between the two sides by 0.065 mV with the nodeset and by -0.030 mV without it, for one circuit. That spread is the solver's tolerance at reltol=1e-4 on a node near 0.3 V, and it is more than half of the 0.1 mV budget of the vg difference, so compare vg differences only between runs of one deck. Sample numbers of earlier mismatch runs no longer name the same draw once devices are added ahead of ia_ota, so a worst sample must be picked again from a run of the current netlist.

## Held nodeset
After the VCP bias was split, the same three nodesets lost six of the 160 runs of `make ecg` at the four corners (tt sample 9 with side=1 and sample 5 with side=0, cold samples 2, 7, 9 and 10 with side=0), each after gmin stepping, source stepping and the transient operating point. Tt sample 3 with side=1 converged to VCI at -0.54 V, with OUT 513 mV below VREF, and was taken as a sample with a total of -641 mV. Slow and fast found all 40 runs each.

The bench now includes `benches/held_nodeset.inc`, whose nets carry the same names in this bench, with HOLD at VDD and ACQUIRE at VSS added. Every one of the 160 runs then converges (run `build/ecg/offsets`), the whole run takes 2.6 minutes on one core instead of 11, and VCI stays between 0.27 and 0.36 V. The held OTA offsets are unchanged, and the vg differences move by up to 0.07 mV, inside the solver's tolerance given above. A replay of tt sample 20 with reltol=1e-6 differs from the run by 0.015 mV. `review/vg_difference.py` now lists a side with VCI outside 0.15 to 0.5 V as a false operating point, so that such a side gives no value instead of a worst sample.
