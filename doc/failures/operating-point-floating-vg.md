# Operating point failed with the logic driving SETTLE

## Symptom
Every chopping bench stopped at the operating point with NaN node voltages once the `dac_bridge` of the control logic drove SETTLED. The leaf blocks alone reached an operating point.

## Cause
With EN low the settle switches, the chopper switches and the pseudo-resistors are all off. The amplifier inputs (vgp, vgn), the taps of the pseudo-resistor chains and the Ctest tee nodes then connect only to capacitors and to gates, so the DC matrix is singular.

## Fix
The sign-off configuration first set `rshunt=1e12`, a 1 Tohm shunt on every node. That was not enough for every mismatch sample: 4 of the 20 offset runs at tt still failed at the operating point, after gmin stepping, source stepping and the transient operating point. With `rshunt=1e11` all four converged. At 0.3 V the shunt draws 3 pA from vg, against 27 pA of modelled gate current in one side of the input pair at tt. It is the same on both sides, so it moves the common level of vg by about 2 mV through the pseudo-resistors and leaves their difference alone.
