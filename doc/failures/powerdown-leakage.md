# Gate stress and leakage with EN low

## Symptom
With EN low the tail was pulled to VDD while vg followed VCF to VSS, the mirror gates (diode) were pulled to VSS with their sources at VDD, and VPR was pulled to VDD with the chains' channels at VSS. The powerdown bench read 1118.5 nA at fast with 70 C (run `build/stage-before-powerdown`, old cells on the schematic with the old drawn core).

## Cause
Each of these gates had the whole supply across its oxide, and each 30/3 um pair unit alone leaked 25 to 36 nA at 1.32 V.

## Fix
With EN low the tail is pulled to VSS (NMOS switch), the diode line to VDD (PMOS switch), and VPR to VSS. VCI, VCF and vg are at VSS as before. Every device larger than a minimum switch in the OTA, the bias and the feedback block then has less than 0.3 V from gate to source and drain (a scratch copy of the powerdown deck at fast with 70 C, `build/scratch/pd/run4.sp`). The largest are the nulling units at 0.30 V. Two bias copies that held VDD across one off device, the VCI copy and the IREP sink, were stacked with an enable switch each, which saved about 38 nA at fast with 70 C.

## Leakage with EN low at fast process and 70 C
After that fix the supply current with EN low read 83.4 nA at fast with 70 C (limit 50) on the extracted core (runs `build/stage-powerdown-*`), and 93.5 nA once ia_rrl reset its capacitor nodes to VREF (run `build/pd/base`, extracted ia_ota with the other blocks from their schematics). At cold the leakage is below the charge that slow nodes still move in the averaging window, and in a scratch copy run to 2.27 ms (`build/scratch/pdc`) the windows from 0.27, 0.77 and 1.27 ms read -0.28, 0.03 and 0.12 nA, so the rows take a floor of -1 nA.

### Cause
A scratch copy of that run with a 0 V source in series with every device terminal on VDD (`build/scratch/pd/base`) split the 93.5 nA as follows.

| Path | nA |
|---|---|
| NMOS cascodes of ia_ota, from the diode and stage1 lines at VDD through the closed pair of demodulating chopper switches (PI high) into the folding nodes | 22.4 |
| Logic PMOS that are off with the whole supply across them (clock 20.5, input 6.9, feedback 6.2, bias 4.2) | 37.8 |
| NMOS of 0.5 to 1 um that are off (EN inverter of the clock cell 3.8, MN16 of the gap delay 3.7, EN inverter of ia_ota 4.2) | 11.7 |
| Everything else, mostly short NMOS that are off and ia_rrl | 21.6 |

In this kit a PMOS that is off leaks far less at 0.2 um than at 0.13 um, while an NMOS leaks more as its channel grows, because of the halo implants. At fast, 70 C and 1.32 V a 0.85/0.2 um PMOS leaks 0.51 nA against 1.73 nA for 0.6/0.13 um, with the same drive at slow process, 1.08 V and -40 C. A 0.15 um NMOS leaks 0.29 nA at 0.13 um, 3.3 nA at 0.5 um and 3.7 nA at 1 um (device sweeps in `build/scratch/pd/sweep`).

### Fix
The first attempt made these changes, all in the schematic-only blocks.

- With EN low, NAND gates in ia_clock hold both PI and PIB low, so every switch of the demodulating chopper of ia_ota is open. This alone brought the current to 74.6 nA (`build/scratch/pd/run_cells1`).
- Every logic PMOS that is off with EN low, and its partner in the same gate or phase pair, has a 0.2 um channel at 1.4 times the width. This covers the phase drivers and predrivers, the control buffers and the request inverter of ia_clock, the local phase inverters and test drivers of ia_input, the switch drivers and PARK inverter of ia_feedback, and the enable inverters of ia_bias.
- The EN input NMOS of ia_clock is two 0.15/0.13 um devices in series in place of one 0.15/0.5 um device. Its trip point moves from 0.51 to 0.59 V at tt.
- MN16 of the straight gap delay, which is off with EN low, has an EN foot, and MN18 of the crossed half has a matching foot with its gate at VDD.
- The VCI enable switch of ia_bias has a 0.5 um channel.

With the chopper open, the sources of the NMOS cascodes are held only by leakage, and they settle at 0.13 V at fast with 70 C and 0.20 V at cold (scratch copies `build/scratch/pd/casc_*` of the runs below), so no large gate has more than that across it.

The current with EN low is now 41.1 nA at fast with 70 C (run `build/pd/run1`, extracted ia_ota, other blocks from their schematics). Of what is left, 4.2 nA flows through the 0.3/0.5 um EN inverter NMOS of ia_ota, and 6.6 nA through ia_rrl, both drawn blocks.

| Corner | Before, nA | After, nA |
|---|---|---|
| tt | 3.4 | 1.9 |
| slow | 3.8 | 0.9 |
| fast | 9.4 | 6.5 |
| cold | -0.2 | -0.2 |
| fast, 70 C | 93.5 | 41.1 |

The figures after the change come from run `build/pd/corners`, and those before it from the same bench on the previous cells (`build/scratch/pd/corners_before`), both with the extracted ia_ota and the other blocks from their schematics.

### Clock edges
A scratch deck of the clock cell alone with 1 pF on each phase line (`build/scratch/pd/edges`, schematic) gives the edges below for the previous and the new cell, which agree within 2 ns. PI and PIB still overlap at every edge for as long as the gap between PV and PVB.

| Corner | PV gap before, ns | PV gap after, ns | PI overlap before, ns | PI overlap after, ns | PV rise before, ns | PV rise after, ns |
|---|---|---|---|---|---|---|
| tt | 294.2 | 296.0 | 295.0 | 295.6 | 5.5 | 6.3 |
| slow | 555.8 | 557.6 | 557.3 | 557.7 | 8.5 | 9.0 |
| fast | 177.3 | 179.2 | 178.1 | 178.8 | 3.7 | 4.5 |
| cold | 474.2 | 475.2 | 475.3 | 475.6 | 8.2 | 8.4 |

### Other benches
The devices bench gives the same smallest saturation margins as on the previous cells: 52.3 mV at tt, 51.1 at slow, 55.0 at fast, 50.3 at cold and 50.2 at fast, 1.08 V and 70 C (runs `build/pd/devices` and `build/scratch/pd/devices_before`). The gain bench reads 39.96 dB at 100 Hz at tt (run `build/pd/gain`). All these runs simulate the extracted ia_ota with the other blocks from their schematics.
