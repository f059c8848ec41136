# First stage out of headroom at fast process, 1.08 V and 70 C

## Symptom
At the legal crossing of fast process, 1.08 V and 70 C, the held operating point of the signed-off first stage left the input pair with 9.2 mV of saturation margin (Vds minus Vdsat), the PMOS cascode with 5.0 mV and the mirror with 49.8 mV (`held_devices` review bench on the schematic, run `build/stage-base-dev`). The held loop gain at 10 Hz fell to 23.9 dB and the held gain at 100 Hz to 39.508 dB with the extracted core (run `build/stage-before-loop`).

## Cause
VCI was a 100 nA copy into 2.7 Mohm of rppd, so it followed neither the threshold of the pair nor the folding-node level. The tail sat at VCI plus the pair's Vsg (0.271 + 0.221 V), while the folding nodes stayed at 0.355 V. On the PMOS side, the mirror (12/16 um at 0.2 uA) sat in weak inversion, where its Vsg of 0.31 V could not cover its own Vdsat and that of the cascode (0.14 and 0.13 V) with 50 mV each. The narrow diodes that set VCN and VCP tracked the sink and mirror levels poorly over temperature, so the NMOS cascode had 140 mV at slow and the folding sink 85 mV at fast.

## Fix
The bias lines now copy the first stage instead of a single diode each.

| Line | Circuit | Level it holds |
|---|---|---|
| VCI | half an NMOS cascode on VCN above a folding-sink finger | the folding-node level, so the pair keeps its own Vsg as drain headroom |
| VCN | half an NMOS cascode above a sink finger of 0.43/62 um in triode, both gates on VCN | the sink Vds about 60 to 80 mV above its Vdsat at every corner |
| VCP | half a PMOS cascode below a mirror finger of 1.1/40 um in triode, both gates on VCP | the mirror Vds about 50 to 60 mV above its Vdsat |

The mirror units are 1.9/16 um, in moderate inversion, so that their Vsg covers both Vds. The output units (0.32/4 um) and the nulling units (0.32/5.33 um, 3/4 of the output unit W/L) follow the mirror's current density, so stage1 stays within 15 mV of the diode level. Nulling units narrower than 0.3 um were tried first and failed M1.a in DRC, because the kit's PCell moves the contacts of such a finger.

The `devices` bench prints the margin of every first-stage device from bench-side copies at the probed net voltages. On the extracted core the smallest margin reads 52.4 mV at tt, 51.8 at slow, 54.3 at fast, 51.0 at cold and 52.8 at fast, 1.08 V and 70 C (runs `build/stage-devices-*`), and 50.3 and 57.0 mV at sf and fs with 1.08 V and 70 C (review corners `sf_hot` and `fs_hot`). The smallest margins are the mirror at the corners and the PMOS cascode at the crossing, so there is little room left at 1.08 V.

## Note on the nodeset
A `.nodeset` on a net that no longer exists is an ngspice error, not a warning. After a bias change, rewrite `benches/held_nodeset.inc` (`make held-nodeset`) before any held bench is run.

## Effect on the other rows
These runs used the extracted core with the other blocks as schematics, one bench at one corner each. The README's sign-off figures are given in parentheses.

| Row | Corner | Figure | Run |
|---|---|---|---|
| Gain at 100 Hz, choppers running | slow | 39.953 dB (39.960) | `build/stage-gain-slow` |
| Gain at 100 Hz, choppers running | fast, 1.08 V, 70 C | 39.969 dB | `build/stage-gain-crossing` |
| -3 dB bandwidth | slow | 4.21 kHz (4.55) | `build/stage-bandwidth-slow` |
| Start-up | slow, cold | 3.0 ms each (3.0) | `build/stage-startup-*` |
| Residual offset, 20 samples | tt | 14.5 uV (12.1) | `build/stage-offset-tt` |
| Residual offset without mismatch | tt | 3.16 uV (1.33) | `build/stage-offset-tt` |
| Residual offset, 20 samples | slow | 13.5 uV (12.9) | `build/stage-offset-slow` |
| Residual offset without mismatch | slow | 2.76 uV (0.63) | `build/stage-offset-slow` |
| Supply current | tt | 4.28 uA (4.22) | `build/stage-supply-tt` |

The offset rose by a few microvolts, most likely because stage1 now sits 4 to 15 mV above the diode level instead of within 5 mV. The band, teststep and model rows were not rerun.
