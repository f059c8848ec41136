# Held-chopper benches found no operating point with a servo gain of 1000

## Symptom
The loop, bandwidth and noise benches stopped at the operating point. Gmin stepping, source stepping and the transient operating point all failed, and the partial solutions had VCI below ground. Node sets taken from a converged solution did not help.

## Cause
The servo closes a DC loop from OUT through the OTA with a gain near 1e7. The pseudo-resistor chains, eight PMOS in weak inversion per side, become strongly nonlinear as vgn swings during the Newton iterations. With linear 60 Mohm resistors in their place the same loop converged, and a DC sweep of the servo gain from 1 to 1000 also reached the solution, so the point exists but Newton cannot find it from a cold start.

## Fix
The servo has a gain of 1 around the level of vgp, which a behavioural source senses without drawing current, so vgn follows vgp plus OUT minus VREF. Through 1e20 H and Cfb it acts only far below 1 mHz, so the loop gain, the bandwidth and the noise are unchanged. OUT sits within 10 uV of VREF at tt and at cold. A first version around a fixed 0.31 V left OUT 235 mV below VREF at cold, where vg settles near 0.075 V.
