# Operating point failed with the logic driving SETTLE

## Symptom
Every chopping bench stopped at the operating point with NaN node voltages once the `dac_bridge` of the control logic drove SETTLED. The leaf blocks alone reached an operating point.

## Cause
With EN low the settle switches, the chopper switches and the pseudo-resistors are all off. The amplifier inputs (vgp, vgn), the taps of the pseudo-resistor chains and the Ctest tee nodes then connect only to capacitors and to gates, so the DC matrix is singular.

## Fix
The sign-off configuration sets `rshunt=1e12`, a 1 Tohm shunt on every node. At 0.3 V it draws 0.3 pA from vg, about 1 % of the 27 pA of modelled gate current in one side of the input pair at tt, so it does not move the offset or the leakage budget.
