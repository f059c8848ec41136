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
