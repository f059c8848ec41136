# Offset from the common-mode level of the loop's hold nodes

## Symptom
With the loop starting from zero correction, the offset bench without mismatch read 14.66 uV at slow in its window and fell to 5.5 uV by 39 ms, and the worst of the 20 slow samples read 33.36 uV against the row's 25 uV (`doc/failures/rrl-copy-reset.md`). A replay of the nominal slow run to 40 ms with the loop's internal nodes saved (`build/scratch/slowprobe`, schematic of ia_rrl, extracted OTA core) showed the offset following one slow quantity: the common-mode level of the two hold nodes above VREF, which fell from 42 mV in the window to 24 mV at 39 ms, with the offset falling from 14.7 to 5.5 uV. Everything else was steady: the vg difference, the hold and copy differences, the folding nodes and gm3's tail.

## Cause
Each hold node takes its share of the common-mode level at the start of its own phase, when its sense capacitor joins it from VREF, so the hold nodes step by the sharing ratio (28 fF against 2.05 pF) times that level, one at each edge. The copies were made at both overlaps, so they took these steps alternately, and the copy difference carried a square wave at the chopping rate (0.21 and 0.63 mV in the two halves of the period at 40 mV). gm3 turned it into a current at the chopping rate ahead of the demodulating chopper, which took it as a DC current, so the main loop held it as offset: about 0.5 uV for each mV of the level, and twice that in ACQUIRE, when the second pair of sense capacitors also shares.

The level itself starts near 67 mV: at EN rising the hold nodes leave their resets while gm3's tail and wells rise, and gm3's gates couple the step into the copies and hold nodes. It then settles with the sense capacitors' time constant of 73 periods (18 ms) towards a level where the hold nodes' leakage balances the sense path, about 20 mV at slow and 70 C.

Scratch runs at slow without mismatch, 12.5 ms from EN, each with one change (`build/scratch`):

| Run | Change | Level in the window | Offset in the window | Offset at 11.5 ms |
|---|---|---|---|---|
| `slowprobe` | none | 42 mV | 14.66 uV | 12.8 uV (at 12 ms) |
| `cm0` | ideal common-mode servo on the hold nodes, level 0 | 0 mV | -6.57 uV | -6.57 uV |
| `cm40` | the same servo at 40 mV | 40 mV | 13.38 uV | 13.32 uV |
| `once` | copies made only after the crossed phase | 42 mV | -6.73 uV | -6.73 uV |
| `once40` | that copy with the servo at 40 mV | 40 mV | -6.98 uV | -6.76 uV |

The servo runs are probes in scratch copies and were never part of the circuit.

## Fix
ia_rrl copies the hold nodes only in the overlap after the crossed phase, when each hold node has run exactly one phase since the last copy. A NOR latch set by the two sense phases remembers which ran last, and it is the third input of the transfer gate. The copies then stand still over the whole period, the offset no longer follows the common-mode level, and the steady offset is reached within ACQUIRE. The error that one copy a period leaves in the copy difference is the same in every period, so the loop takes it as part of its correction.
