# Test step short at fast process and 70 C

## Symptom
At ff, 70 C the step gain of the test-step mode read 2.90 % below the normal-mode gain at 1.08 V and 2.61 % at 1.32 V, against 2 %, while the four sign-off corners read 0.13 to 0.43 % (`signoff sim` of the `teststep` bench, run `build/scratch/ts-before`, whole circuit with the extracted OTA core and the other blocks as schematics). The plateaus were flat, so the step was short by a constant fraction and did not decay over a plateau.

## Cause
The Ctest tee nodes were reset to VSS through one minimum NMOS each (0.15/0.13 um), whose gate is low while the step runs. The drive swings each tee node between 0 and VDD/6 at the chopping rate, so the off switch sees Vgs = 0 and Vds = VDD/6 for half of every period. At ff, 70 C that device carries 0.14 nA (DC run of the device alone at Vds = 0.18 V). The tee loses charge while it is high, falls below VSS at the next edge, and the switch then conducts as its source and gets the charge back. The charge that reaches VGP therefore droops within each half period, and the demodulated step is short.

A block testbench showed this without the rest of the circuit. It drives ia_input alone with 4 kHz phases, holds VGP and VGN at VDD/2 with ideal sources (a probe in a scratch copy, `build/scratch/tee`), and compares the demodulated swing of tee_p, averaged over each half period, with its swing at the edge:

| Tee reset | ff, 1.08 V, 70 C | ff, 1.32 V, 70 C |
|---|---|---|
| minimum NMOS to VSS, as landed | 0.9759 | 0.9786 |
| no reset switch | 1.0000 | 1.0000 |
| two stacked 0.15/1 um NMOS to VSS | 0.3386 | 0.3934 |
| minimum NMOS to VREF | 1.0002 | 1.0003 |

The stacked long devices are far worse, as in the whole-circuit trial that read a step gain of 33.9. The LV NMOS has a halo implant, so its threshold falls as the channel gets longer. At ff, 70 C the threshold at 0.1 uA W/L reads 0.29 V at L = 0.13 um and 0.06 V at L = 1 um, and the off current at Vds = 0.18 V rises from 0.14 nA to 2.8 nA. A longer switch is therefore no cure.

## Fix
The reset switches now tie the tee nodes to VREF instead of VSS. While the step runs, each tee node swings between VREF and VREF + VDD/6, so the switch gate sits at least VDD/2 below both terminals and the switch is cut off by about 0.5 V. The same block testbench reads 1.0000 to 1.0003 at ff, 70 C, ss, 0 C, tt and ff, 0 C. With the drive at VSS, the reset brings the tee back to VREF within 5 us at ss, 1.08 V, 0 C, so a test-step visit still leaves no charge there.

The `teststep` bench then reads 0.40 % at ff, 1.08 V, 70 C and 0.42 % at ff, 1.32 V, 70 C (run `build/scratch/ts-after-x`), with the normal-mode gain unchanged (99.557 and 99.618).

## Held operating points after the fix
The held benches (loop, bandwidth, noise, devices) start Newton from `benches/held_nodeset.inc`, which still set the tee nodes at 0 V, their DC level with the old reset. With the tee nodes reset to VREF that start was far from the true operating point, and in a whole run on a clean clone the held benches found no unity-gain point at tt, slow and fast, no bandwidth at slow, 9.7e7 nV/rtHz of noise at tt and no operating point for the devices bench at tt. `make held-nodeset` rewrote the file from schematic operating points of the new circuit (the tee nodes at VDD/2), and the held benches then met their rows at the four corners and at the crossing rows with the figures they had before the fix (run `build/scratch/held-new`).

## The model's feedback capacitance after the fix
In the `.ci/run` of commit 0f72c84 on a clean clone, every row of the specification was met except the two model rows: the model read 36.40 to 36.46 dB in the band against 39.94 to 39.97 dB of the transistors (agreement 3.49 to 3.51 dB). The network deck of the model (`model/decks/network.sp`) measured Cfb of the VGP side as the coupling from an AC signal on VREF to VGP. With the tee nodes now held at VREF, the tee's unit to VGP (100 fF) read as part of that coupling, so Cfb came out at 150 fF where the drawn value is 100 fF. In the circuit VREF is a DC reference and that unit only loads vg, as it did when the tee sat at VSS. The deck now gives the input block a reference of its own, so that the signal on VREF reaches VGP only through Cfb; the block runs then read Cfb at 100.08, 109.97, 90.19 and 109.95 fF at tt, slow, fast and cold, as before the fix, and the model gain 39.971, 39.964, 39.975 and 39.965 dB (run `build/scratch/mp`).
