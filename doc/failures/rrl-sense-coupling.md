# Sense node beside a phase line in the drawn ripple-reduction loop

## Symptom
The first ripple run of the whole circuit with the extracted ia_rrl (`signoff sim signoff/intcia.toml ripple --corner fast`, run `build/rrllayout-ripple-unguarded`) read 41.3 mV of ripple against 2.95 mV with the schematic and its estimated wire loads (run `build/rrllayout-ripple-before`). The loop settled at 12.9 Hz instead of 811 Hz, and the triangle stayed near 17 mV, so the correction was pinned at its limit.

## Cause
The layout script put the sense nodes among the lines that swing, so the sense_n track ran beside the straight gate track over the whole width of the switch rows. The extraction gave 5.33 fF from sense_n to straight and 2.42 fF to transfer_n, against 0.39 fF and 0.06 fF for sense_p. While a sense node is joined to its hold node, every edge of those lines moves a charge into one hold node only, which the loop takes as offset and cancels with all of the current that gm3 can give.

## Fix
The sense and acquisition nodes are now treated like the hold and copy nodes: each of their tracks runs between VSS guards, and both tracks of each pair have the same span. The same extraction gives 0.25 fF from sense_n to straight and 0.10 fF to transfer_n, and no sense node takes more than 0.43 fF from any phase line. The guards raise the wiring capacitance of each sense node to about 51 to 55 fF, nearly all of it to VSS.
