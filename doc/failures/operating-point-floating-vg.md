# Operating point failed with the logic driving SETTLE

## Symptom
Every chopping bench stopped at the operating point with NaN node voltages once the `dac_bridge` of the control logic drove SETTLED. The leaf blocks alone reached an operating point.

## Cause
With EN low the settle switches, the chopper switches and the pseudo-resistors are all off. The amplifier inputs (vgp, vgn), the taps of the pseudo-resistor chains and the Ctest tee nodes then connect only to capacitors and to gates, so the DC matrix is singular.

## Fix
The sign-off configuration first set `rshunt=1e12`, a 1 Tohm shunt on every node. That was not enough for every mismatch sample: 4 of the 20 offset runs at tt still failed at the operating point, after gmin stepping, source stepping and the transient operating point. With `rshunt=1e11` all four converged, but the pseudo-resistor chains could not carry the shunt current of their taps. The held operating point at slow then put vg at 0.05 V, the loop gain fell to 7 dB, and the gain at 10 Hz of the band bench fell to 39.19 dB at tt. The configuration therefore uses `rshunt=5e11`, with which the four samples converge and the held loop keeps its gain (39.97 dB at 10 Hz and 90 degrees of phase margin at slow and cold). Even so the held operating point puts vg at 0.21 V at slow and 0.075 V at cold, below VCI, because the pseudo-resistors conduct little at cold. Real leakage at vg will do the same, which is the concern of design review finding R5.
