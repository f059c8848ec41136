# Slow transient stopped at a CLK edge on node IREF

## Symptom
The review deck `review/r18_slow_edges.sp` (`make review-r18`) differs from the project's benches only in its sources: zero-amplitude SIN sources for VDD and the common mode, electrode sources tied straight to the common mode, PWL mode pins, TM changed to 11 at 4.04 ms and EN falling at 4.1 ms. At slow, with the circuit and settings of commit 4a6a9d9, it stopped at 3.89503 ms with "Timestep too small ... trouble with node iref". That is 30 ns into the falling CLK edge at 3.895 ms, the same point as in the review finding. The transient had stepped 946 ns to the edge, then 10 ns and 20 ns with CLK at 0.756 V, and every retry of the next step failed down to 1.25e-18 s.

| Run at slow (4a6a9d9, 1 us steps) | Result |
|---|---|
| instance line after the sources | stop at 3.89503 ms |
| the same with the load capacitor or the two electrode sources reordered | stop at 3.89503 ms |
| instance line before the sources, as in the project's benches | runs to 4.4 ms |
| CLK 1 us later, or EN 10 us later | runs to 4.4 ms |
| logic outputs replaced by DC sources at their normal-mode levels | runs to 4.4 ms |
| `d_cosim` output delay 1 ps | passes the CLK edge, stops at 4.1005 ms (EN falling) with "time reversal in Icarus Shim VPI" |
| input bridge delays 100 ns | stops at 2.27 ms (SETTLE released) with "time reversal in Icarus Shim VPI" |
| input bridge delays 1 ps | runs to 4.4 ms in all three orders that stopped |

## Cause
IREF is not the node that failed. It is the third node of the list, after vdd and vddref, and with `set ngdebug` ngspice already reports "non-convergence, node iref is nan" at the operating point, where the 100 nA source drives a node on which every device is off. When a Newton iterate turns into NaN, ngspice leaves the trouble node of an earlier failure in the message. Design review finding R18 reports IREF steady within 10 uV across that edge in a run that got through.

The stop involves the co-simulated logic. With the logic outputs replaced by DC sources the deck runs through. The input bridge queues an event at every Newton iterate that crosses its threshold, also in iterations that fail, and `d_cosim` cannot take back a time step once Icarus has run, which the two time-reversal stops in the table show directly. Which state the failed step leaves behind was not found.

## Fix
The input bridge `ctrl_in` in `cells/intcia.sp` has rise and fall delays of 1 ps. The logic sees CLKB, EN and TM 1 ps after the crossing instead of 1 ns, which no bench can resolve, and the gain bench took the same number of iterations as before (49,458 against 49,474 with the same step settings). With it, `make review-r18` runs to 4.4 ms at slow (64 s of CPU), and the 12.8 ms gain bench ran through at slow.

This deck shows that this stop is gone, not that the hazard is. A timing shift of the sources alone also lets it through, and with looser step settings the same kind of stop came back 30 ns into a CLK edge at slow despite the 1 ps bridge (see the note on chopping transients with looser step settings). The step that fails crosses the trip of the clock input after the step has doubled twice along the linear CLK ramp, and ngspice then cannot recover. Until that is cured, every chopping bench keeps the 1 us step limit.

The `d_cosim` warning "output scheduled with impossible delay" at 10 ns remains. It comes from the logic's reset outputs at time zero, which reach the analog side at the first time point while EN is still low, so no bench sees it.
