# Held-chopper benches found no operating point with a servo gain of 1000

## Symptom
The loop, bandwidth and noise benches stopped at the operating point. Gmin stepping, source stepping and the transient operating point all failed, and the partial solutions had VCI below ground. Node sets taken from a converged solution did not help.

## Cause
The servo closes a DC loop from OUT through the OTA with a gain near 1e7. The pseudo-resistor chains, eight PMOS in weak inversion per side, become strongly nonlinear as vgn swings during the Newton iterations. With linear 60 Mohm resistors in their place the same loop converged, and a DC sweep of the servo gain from 1 to 1000 also reached the solution, so the point exists but Newton cannot find it from a cold start.

## Fix
The servo has a gain of 1 around a fixed 0.31 V, close to VCI. Through 1e20 H and Cfb it acts only far below 1 mHz, so the loop gain, the bandwidth and the noise are unchanged, and OUT sits within 5 mV of VREF at tt.
