# Chopping transients stopped at CLK edges after a change of ia_rrl

## Symptom
The `.ci/run` of commit 532d6e8 failed on the test-step row: at slow the bench stopped at 35.770 ms with "Timestep too small; time = 0.03577, timestep = 1.25e-18: cause unrecorded", so the row had no value at slow (`error test_step: 1 of 4 runs gave no value`). A `signoff run --only spec` of the same commit on a clean clone stopped at the same time (run `/work/ci2`, teststep/slow/run.log), so the stop is repeatable for a given circuit and deck. In the `.ci/run` of commit 48ef44c, which differed only in the transfer gate of ia_rrl, the same bench had run through at slow.

## Cause
The same hazard as design review finding R18 (`doc/failures/r18-clock-edge-stop.md`). 35.770 ms is a CLK edge (20 us plus 286 half periods), the one at which the logic ends the test step, so the chopper phases and the step lines switch together while the co-simulated logic cannot take back a rejected time step. Which state the failed step leaves behind was not found, as before. The circuit change only moved the numbers that decide whether a step fails there.

## Fix
None for the hazard. With the copies of ia_rrl made once a period (`doc/failures/rrl-copy-alternation.md`) the bench runs through at slow and reads 0.2285 % (`signoff sim signoff/intcia.toml teststep --corner slow`, run `build/me/ts_slow`), and every later change to the circuit can bring the stop back at any chopping bench. Every whole run is read for a bench that gave no value.

## Recurrence in the planted Cin fault
In the `.ci/run` of commit 07aaa94, with the copies of ia_rrl made once a period, every row of the specification was met at every corner, the test-step bench included, but the copy of the project with the planted Cin fault (`tests/faults/cin_row_missing.patch`) stopped in the model bench's gain transient with "Timestep too small" at cold (14.02 ms, "trouble with node iref") and at slow (16.27 ms), both CLK edges. tt and fast read 39.491 and 39.483 dB for the lowest model gain, below the 39.6 dB of the row, so the fault was caught there, but the fault check counts a run without a value as no catch. The same patch was caught at all four corners in the `.ci/run` of commit 48ef44c. The item stands in `signoff/pending` with these figures. Three circuits in a row have now moved this stop from one chopping transient to another, so the hazard, not a case of it, needs a cure; none is found yet.

## The Cin fault moved to a held row
The planted Cin fault is now aimed at the held gain row, the 100 Hz gain with the choppers held at every corner, which needs no chopping transient and is printed by every held bench. With the patch the bandwidth bench read 39.523, 39.508, 39.514 and 39.523 dB at tt, slow, fast and cold, against 39.964 to 39.991 dB without it, so the fault no longer depends on a chopping transient running through. The row reads the figure from the loop bench, which runs at every corner anyway; with the patch its runs read the same 39.508 to 39.523 dB (`signoff sim` of the loop bench on a scratch copy with the patch). The hazard itself is not cured, and any chopping bench can still stop at a CLK edge.

## Recurrence in the split test-step bench
When the test-step bench was split into a normal-mode run and a test-step run from EN, the first form of the test-step deck kept the 2.5 mV, 100 Hz electrode signal of the old deck. Its run at cold stopped with "Timestep too small" at 11.27 ms, a rising CLK edge, while tt, slow, fast and the two runs at fast, 70 C went on. In test-step mode the input is held at VREF and the signal reaches nothing that the step is read from, so the deck now runs with no electrode signal, as the measurement behind the test-step rows at fast process and 70 C was made; with it every one of the six runs went through (`build/scratch/ts-split`, `ts-split-x`, and the `.ci/run` of commit 0f72c84). This moved the stop, it did not cure it.
