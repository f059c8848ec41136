# Chopping transients stopped with looser step settings

## Symptom
While the step settings of the chopping benches were loosened for speed, several runs stopped with "Timestep too small" at tt: in the start-up of the bias and OTA 25 us after EN, at EN rising, and at CLK edges. Every stop named IREF or no node at all, and each came from a single failed Newton step that no retry recovered.

## Profile
The gain bench at tt with the settings of commit 4a6a9d9 (5.8 ms, `tran 1u 5.8m 0 1u`, `method=gear reltol=1e-4`) took 79,539 Newton iterations over 19,702 accepted and 5,877 rejected time points, or 77.5 s of analysis. Loading the devices took 68.1 s of it, and factoring and solving the 1053 equations 3.9 s, so the matrix solver and the 212 internal nodes of the `cap_cmim` units cost little. `perf`, attached for 15 s to a run of the same bench with 2 us steps, put 61 % of the time in the PSP103 model, 15 % in the maths library and 12 % in ngspice itself. The co-simulated logic did not appear among the functions above 0.2 %.

Each CLK edge took about 425 accepted time points: about 120 at the trip of the clock input, 150 at the end of the non-overlap gap 0.3 us later, and 115 at the 1 us limit between edges. At the steps under 20 ns, half of the largest second differences fell on nodes of the clock cell (clock_n, the two delayed ramps, the cores, the stack nodes and the internal nodes of the two MIM capacitors), and most of the rest on the chopper drivers of the OTA and the feedback block.

## Trials
Each row is the 5.8 ms gain bench at tt, with the gain fitted over 12 chopping periods as the bench did then.

| Settings beyond `method=gear rshunt=5e11` | Iterations | Gain, dB | Result |
|---|---|---|---|
| reltol 1e-4, 1 us steps (4a6a9d9) | 79,539 | 39.9399 | runs |
| 5 us steps | 70,506 | 39.939 | runs |
| reltol 1e-3 | 59,798 | 39.944 | runs |
| `set xtrtol=7` | 64,255 | 39.941 | runs at tt, stopped at 72 us once before |
| chgtol 1e-13 | 63,379 | 39.9397 | runs |
| chgtol 1e-12 | 44,341 | 39.9392 | runs |
| chgtol 1e-12, 5 to 20 us steps | | | stops at 76 us |
| chgtol 1e-13, 10 us steps | 52,896 | 39.9392 | runs |
| trapezoidal, chgtol 1e-13, 10 us steps | 46,984 | 39.9414 | runs, but the 12.8 ms bench stopped at 2.27 ms with "time reversal in Icarus Shim VPI" |
| chgtol 3e-13, 10 us steps, 1 ps input bridge | 49,458 | 39.9393 | runs |
| reltol 3e-4, chgtol 3e-13, 10 us steps, 1 ps input bridge | 32,920 | 39.9417 | runs |
| reltol 5e-4, chgtol 3e-13, 10 us steps, 1 ps input bridge | 25,588 | 39.9461 | runs |
| reltol 3e-4, chgtol 1e-12, 2 us steps, 1 ps input bridge | | | stops at 3.3953 ms, at a CLK edge |
| reltol 3e-4, chgtol 1e-12, 4 us steps, 1 ps input bridge | | | stops at 54 us, at EN rising |
| KLU, chgtol 1e-12, 10 us steps | | | stops at 145 us, at the first CLK edge |

A limit of 30 Newton iterations per point in place of 10 changed nothing, so no step failed on that limit, and abstol 1e-11 saved 1 %.

The settings that ran at tt were then tried on the 12.8 ms gain bench at slow, with the 1 ps input bridge.

| Settings beyond `method=gear rshunt=5e11` | Result at slow |
|---|---|
| reltol 3e-4, chgtol 3e-13, 10 us steps | stops at 76 us, in the start-up, and so did the startup and teststep benches at slow, the gain bench at cold and fast, and 14 of 20 offset samples at tt |
| reltol 3e-4, chgtol 3e-13, 2 us steps | stops at 2.14503 ms, 30 ns into a falling CLK edge |
| reltol 1e-4, chgtol 1e-12, 1 us steps | stops at 145.6 us, at the first falling CLK edge |
| reltol 1e-4, chgtol 3e-13, 1 us steps | stops at 4.8955 ms, 0.5 us after a falling CLK edge |

## Cause
The stops are the failure described in the note on the slow transient that stopped at a CLK edge: one Newton step at a fast event fails, and no retry recovers down to the minimum step. Looser settings allow longer steps across the fast events and make such a step more likely. Adding eleven 1 Tohm resistors in the bias block, which move no figure, let the chgtol 1e-12 run past the start-up, so whether a given run stops depends on matrix order and step history.

## Fix
None of the looser settings is used. The chopping benches keep reltol 1e-4, the default charge tolerance and 1 us steps, with which the sign-off runs have got through at every corner. A faster chopping transient needs a cure for the unrecoverable step first, in the clock input or in the simulator, and each candidate must then run every chopping bench at slow.
