# Ripple-reduction loop added a systematic offset

## Symptom
With the first cut of ia_rrl in the whole circuit, the offset bench without mismatch read 26.57 uV at tt (`signoff sim signoff/intcia.toml offset --corner tt --samples 0`, window from 8.75 ms), above the specification's 25 uV. A replay of the same deck with the xrrl instance deleted read 7.79 uV, so the loop itself added about 19 uV.

## Cause
Each hold capacitor of the loop is connected to its sense capacitor over one phase only, so store_p moves over the straight phase and store_n over the crossed phase, and each takes a charge-sharing step toward VREF at the start of its own phase. In the steady state the two hold nodes therefore carry a step at the chopping rate, in phase with the choppers. gm3 turns it into a square-wave current at the folding nodes, which the demodulating chopper rectifies into a DC current, and the main loop cancels that current with an input offset. The error is about the ratio of the sense to the hold capacitance (1.4 %) times the correction current that gm3 holds, so it also grows with the offset of each mismatch sample.

## Fix
gm3's gates now sit on a second pair of capacitors (0.49 pF), which both hold nodes are copied onto together while PI and PIB overlap at each chopper edge. Neither hold node moves then, so in the steady state the copies stand still and both copy switches inject alike. With the fix the same bench reads 7.43 uV at tt, 4.90 uV at cold and 7.78 uV at fast (run `build/me/rrl2`), against 7.79 uV at tt without the loop.
