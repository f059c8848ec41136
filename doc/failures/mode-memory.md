# Readings depended on the mode before them

## Symptom
A walk through all twelve test-mode transitions, 4 ms in each mode (`make review-walk`, landed circuit at tt), read the output at the end of each dwell over its last four chopping periods. The visits of one mode disagreed by 3.4 mV (normal), 3.6 mV (chop-stopped) and 2.4 mV (input-short), and every mode read 2.5 to 3.5 mV higher right after test-step than after any other mode. The chop-stopped step had the same dependence (-25.6 mV entered from EN, -30.7 mV through normal and test-step).

## Cause
OUT is not driven during SETTLE. With vg shorted to VCI the OTA has no input, so its output keeps the level that the previous mode left, which is 200 mV above VREF at the end of a test-step plateau. When PARK falls, the feedback chopper connects a Cfb plate from VREF to that level, and the step of charge on vg (Cfb times the OUT level) then has to settle out through the loop and the pseudo-resistors. The end of a 4 ms dwell lies only 0.25 to 1.25 ms after PARK falls, so the reading still carries part of that kick.

Scratch runs at tt, 4 ms in a first mode and then normal mode, read over a window 1.5 to 2.5 ms after the release:

| First mode | Output after it, as landed | With OUT held at VREF while parked |
|---|---|---|
| chop-stopped | 1.456 mV | 1.4748 mV |
| input-short | 1.465 mV | 1.4747 mV |
| test-step | 1.419 mV | 1.4748 mV |

An earlier window, 0.5 to 1.5 ms after the release, read 2.58 mV after chop-stopped and 4.61 mV after test-step in the landed circuit.

## Fix
A transmission gate in ia_feedback ties OUT to VREF while PARK is high, so both Cfb plates and OUT sit at VREF when the feedback chopper takes over, whatever the mode before. The first reading after EN also differed (1.53 mV against 2.48 mV in the walk), because vg was still drifting from VCI under the 500 Gohm shunt of the sign-off options, which is treated with the vg level in `doc/failures/vg-common-mode.md`.

# Chop-stopped read differently right after test-step

## Symptom
With the tee reset, the ripple-reduction loop and ACQUIRE in place, the walk at 10 ms a mode (`make review-walk`, `build/review/walk`) held every mode within 1.17 mV at slow, but at tt chop-stopped read -4.20 mV right after test-step against -0.58 and -0.47 mV after normal and input-short. The short pair below shows the same shift: 10 ms in a first mode from EN and then 10 ms of chop-stopped, read over the last millisecond. Every run in this note is a `signoff sim` run at tt, unless a corner is named, with the extracted OTA core and the other blocks as schematics, in `build/scratch/walk`.

| First mode | Chop-stopped reading | Run |
|---|---|---|
| input-short | 0.564 mV | `run_is_cs` |
| test-step | -3.463 mV | `run_ts_cs` |

## Cause
TM leaves test-step on the step plateau, with OUT 197 mV above VREF, and the same edge starts SETTLE and PARK. With vg shorted the OTA has no input, and it keeps driving towards the plateau against the OUT clamp. Its inner nodes relax with a time constant of about 2 ms, so when SETTLE falls they have not settled. Both runs were read when SETTLE fell:

| Quantity | After input-short | After test-step |
|---|---|---|
| OUT - VREF, parked | 0.21 mV | 1.70 mV |
| FOLDP - FOLDN | -0.13 mV | -1.38 mV |
| VREF pin above its source (1 kohm in the bench) | 0.08 mV | 0.62 mV |

Once the loop closes, both runs settle to the same folding-node difference (0.104 and 0.107 mV) and the same vg difference (-2.66 uV). The shift is set at the release, because OUT reads -0.05 and -2.88 mV 0.15 ms after PARK falls, and it does not decay within the dwell. The input plates, the Cfb plates and the tee nodes are equal on both sides at the release, so the charge difference that vg keeps comes from the OTA side of vg. The most likely path is the coupling of the folding nodes into the input pair's gates while vg floats. Two probes rule out the loop's held state, and a third gave no result:

| Probe (scratch copies only) | Reading after test-step | Run |
|---|---|---|
| Hold and copy nodes of ia_rrl tied to VREF by ideal switches while HOLD is high | -3.513 mV | `run_ts_cs_rrlreset` |
| ia_rrl left out | -4.289 mV | `run_ts_cs_norrl` |
| SETTLE of 16 periods | no result, the 41-period sequence outlasted the dwell and the step never ran | `run_ts_cs_settle16` |

## Fix
When TM leaves test-step while the step runs, ia_ctrl stops the step on the edge that takes the new TM and starts the release sequence one period later. The loop is still closed in test-step configuration over that period, so OUT comes back from the plateau before it is parked, and the OTA enters SETTLE in the same state as after the other modes. If TM is back at test-step by the next edge, the step starts again from its first half period without a sequence. The logic bench compares this with its reference model and checks that SETTLE never starts on the edge that stops the step.

| Logic | Reading after test-step | Run |
|---|---|---|
| Step stopped one period before the sequence | 0.768 mV | `run_ts_cs_unstep` |

This is 0.20 mV from the reading after input-short, down from 4.03 mV. A walk of its own through normal, test-step and chop-stopped at tt, 10 ms each (`run_walk3`), reads -0.693, 197.14 and 1.121 mV, so chop-stopped after test-step lies 1.7 mV from the readings of the full walk after normal and input-short. At slow the pair reads 2.067 mV after input-short (`run_is_cs_slow`) and 1.774 mV after test-step with the step stopped first (`run_ts_cs_cure_slow`).
