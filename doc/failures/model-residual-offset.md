# Model residual offset far below the circuit's

## Symptom
The model's residual offset, from the folding-node charge that the demodulating chopper moves at each edge, reads 0.009 uV at tt, 0.030 uV at slow, 0.001 uV at fast and 0.018 uV at cold (`model` bench of the sign-off run, `residual_offset_uv`). The offset bench without mismatch reads 1.33 uV at tt and 0.63 uV at slow on the same circuit.

## Cause
The equation takes the charge of the folding-node capacitance times the level difference of the two NMOS cascode nodes in the held operating point (45 uV at tt, 130 uV at slow, -7 uV at fast and 100 uV at cold, `cascode_step_uv`). The 1 mV probe of the residual-offset note gave 12.5 uV of residual per mV at the cascode gate, about 75 times what this charge predicts, so the charge at the folding nodes is not the main path at the present sizing. Which other path sets the 1.3 uV has not been measured.

## Fix
None yet. The model prints the figure, and no row or record uses it. The ten-second records take the ripple from the equivalent OTA offset, which is simulated, and the residual offset row is judged on the transistors only.
