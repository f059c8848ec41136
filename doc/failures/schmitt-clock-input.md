# Clock input Schmitt stage stopped the transient

## Symptom
The band bench stopped at 6.77005 ms with a time step too small, 50 ns into a CLK edge, and a rerun with other step settings stopped the same way at 1.52005 ms. Both points lie in the middle of the 100 ns CLK ramp.

## Cause
The clock input of ia_clock was a Schmitt NOR. In the middle of the input ramp its feedback devices make the stage regenerative, and its output snaps within picoseconds across nodes of a few femtofarads. Newton failed to follow that snap even at the minimum step.

## Fix
The input stage is a plain NOR with 0.5 um channels. The bench CLK has 100 ns edges through 1 kohm, which a NOR follows without chatter, so the hysteresis was not needed. With the same step settings the run that had stopped at 1.52 ms ran to its end.

## Related trap
ngspice lowers `trtol` to 1 in any deck with XSPICE bridges. Restoring 7 with `set xtrtol=7` cut the iterations by a fifth, but the run then stopped at 72 us in the start-up of the bias block (node IREF), so the sign-off keeps the default.
