# Chop-stopped bench lost its logic after a reset

## Symptom
The first version of the chop-stopped bench ran three transients in one deck, changing the inserted offset and the mode sequence with `alterparam` and `reset` between them. Only the first transient was valid. The later ones printed "This VVP simulation has already run and can not be reused" and ran with no logic at all.

## Cause
The `d_cosim` instance starts the Icarus simulation once per ngspice session, and a `reset` does not start it again.

## Fix
Each entry is its own run: `review/holdstep_direct.sp` takes the offset as a parameter that the review target sweeps with `--at vos=0.2m,-0.2m`, and `review/holdstep_sequence.sp` runs the mode sequence. A deck with the co-simulated logic must hold exactly one transient.
