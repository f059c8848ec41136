# Held noise bench without an operating point on the drawn ripple-reduction loop

## Symptom
With the guarded layout of ia_rrl extracted into the whole circuit, the noise bench found no operating point at tt (`signoff sim signoff/intcia.toml loop noise --corner tt`, run `build/rrllayout-loopnoise`). Gmin stepping, source stepping and the transient fallback all failed. At the other corners (run `build/rrllayout-noise-corners`, stopped after 5 min) fast read 70.05 nV/rtHz, slow reached an operating point only through the transient fallback and read 5.45e6 nV/rtHz, which is no valid figure, and cold found none. The loop bench converged at tt (90.45 deg of phase margin). The schematic gave 64.84 nV/rtHz at tt (run `build/rrllayout-loopnoise-before`), and the first extraction, before the sense tracks were guarded, 64.44 nV/rtHz.

## Cause
In the held testbenches PI is high and PIB low, so the transfer phase is low and both copy nodes, the gates of gm3, have no DC path. Only the leakage of the off transfer switches sets them. The extracted netlist lists the same devices in another order and adds some 600 wiring capacitors, and Newton's method then fails to converge on those open nodes.

## Fix
None yet. The held testbenches need a DC path for the copy nodes, as they already have for the hold nodes through the reset, or a nodeset for them. Neither the testbenches nor the cell were changed here.
