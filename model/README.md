# Intcia model

The model describes the amplifier as seen by its baseband signal. The input chopper moves the electrode signal to 4 kHz ahead of Cin, and the demodulating chopper in the OTA brings it back before the Miller stage, so the loop works on baseband signals through the OTA's held open-loop gain A(f). Everything between the two choppers (vg, the input pair, the pseudo-resistors) sees the signal at the chopping frequency and its odd harmonics.

You can call `model/intcia.py` from any script. Its parameters are a `Parameters` dataclass with the capacitances of one side in farads, resistances in ohms and the OTA's gain and noise as tables over frequency. `model/bench.py` fills it from block runs at one corner.

## Equations

| Effect | Equation |
|---|---|
| ideal gain | Cin / Cfb, each the mean of the two sides |
| finite loop gain | T / (1 + T), with T = beta A(f) |
| feedback factor | beta = j w_c Cfb / (j w_c Cvg + 1 / Rpr), w_c = 2 pi 4 kHz, Cvg = Cin + Cfb + Ctest tee + wires + OTA input |
| electrode loading | 1 / (1 + 2 Ze(f) 2 fchop (Cin + Cbottom)), Ze = 51 kohm in parallel with 47 nF |
| settling at each edge | s(tau_in) / s(tau_fb), s(tau) = 1 - 4 fchop tau (1 - exp(-1 / (2 fchop tau))) |
| chopper ripple, open loop | A0 = gm1 Vos / (4 fchop Cc) peak |
| ripple-reduction loop gain | L = gm3 / (fchop Cc) |
| chopper ripple with the loop | A0 / (1 + L) peak |
| speed of the loop | fchop Cs / (Cs + Ch) (1 + L) / 2 pi |
| residual offset | 4 fchop (Cfold + Cfold,rrl) (Vcasc_o - Vcasc_d) / gm1, times Cvg / Cin |
| noise | electrode 2 4kT Re(Ze), switches 2 4kT (Rin + Rfb (Cfb/Cin)^2), and the OTA and pseudo-resistor densities folded by sum over odd k of 4 / (pi k)^2 [S(k fchop - f) + S(k fchop + f)] |

The pseudo-resistors run from vg to VCF, where the signal is chopped, so their corner of a few tens of mHz acts at 4 kHz. They add 1/(j w_c Rpr) to the noise-gain admittance and leave the baseband gain flat down to DC, which is why the electrode offset passes and a DC servo is later work. In chop-stopped mode, by contrast, they set the seconds-long drift of the output.

In ia_rrl each sense capacitor Cs passes the change of OUT over its own phase into its hold capacitor Ch and returns to VREF over the other phase. In the steady state each hold node therefore stands at twice the triangle peak, of opposite signs, and the copies give gm3 a difference of 4 A. gm3 returns that difference as a current into the folding nodes ahead of the demodulating chopper, where it meets the offset current gm1 Vos, so the current that ramps Cc is gm1 Vos - 4 gm3 A and the peak falls to A0 / (1 + L). The return of each sense capacitor to VREF leaks its hold node by Cs / (Cs + Ch) once a period, a pole near 9 Hz, which the loop raises by 1 + L. The expression for the speed is the continuous-time one and holds while it stays well below fchop. It leaves out the delay of the copies, which are made once a period, after the crossed phase, and the parasitic capacitance at the sense nodes. gm3 is read at zero correction, so the model is linear in Vos. While ACQUIRE is high, Cs doubles and so does the speed, and the steady ripple is unchanged. The loop's drains, returns and steering switches add their own capacitance at each folding node, which enters the residual offset.

The settling time constants are the switch resistances against Cin or Cfb in series with the rest of the vg node. gm1 is read from the integrator region of A(f) at the chopping frequency, where |A| = gm1 / (2 pi f Cc). Above the frequency of its lowest density the held OTA's input-referred noise rises only because A(f) falls, so the folding holds it at that floor.

| Function | Returns |
|---|---|
| `gain(f, params)`, `gain_db(f, params)` | complex closed-loop gain from the electrode sources, and its magnitude in dB |
| `band(params, low, high)` | lowest and highest gain in dB over the band |
| `input_noise_density(f, params, electrode)` | input noise in V/rtHz, with or without the electrode model |
| `integrated_noise(params, low, high)` | input noise in Vrms over the band |
| `ripple_peak(params, vos, loop=True)` | peak of the steady ripple at OUT for an OTA offset vos, with or without the ripple-reduction loop |
| `loop_gain(params)`, `loop_frequency(params)` | gain L of the ripple-reduction loop, and its closed-loop speed in Hz |
| `residual_offset(params)` | signed input-referred residual offset |
| `response(time, source, params, vos, loop=True)` | OUT minus VREF for a sampled differential input on an even grid, ripple included |

## Parameter runs

The `model` bench of `signoff/intcia.toml` lists ia_ota, ia_input, ia_feedback, ia_bias, ia_clock and ia_rrl, so the drawn core enters as its extracted netlist. Each deck in `model/decks/` is run with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| Deck | Analysis | Parameters |
|---|---|---|
| `network.sp` | AC of ia_input and ia_feedback with the choppers held and vg held at VCI | Cin and Cfb of each side, Cin bottom plate, Ctest, switch resistances, pseudo-resistance at 1 Hz, capacitance at vg, Cc from a lone cap_cmim of the size drawn in the core |
| `ota.sp` | operating point, AC and `.noise` of ia_ota with ia_bias, choppers held, OUT servoed to mid-supply | A(f), OTA input capacitance, folding-node capacitance, cascode level step, differential input noise |
| `pseudo.sp` | `.noise` of ia_feedback with vg held at VCI | difference of the two chains' noise currents |
| `rrl.sp` | operating point and AC of ia_rrl with ia_bias, the loop held at zero correction (PARK high, its EN low so that the reset holds both hold nodes on VREF), the folding nodes held at the level of `ota.sp` | gm3 from an antiphase current into the two copies to the difference of the folding-node currents at 4 kHz, the capacitance that the loop adds at each folding node, Cs and Ch from lone cap_cmim of the sizes drawn in ia_rrl |

In `rrl.sp` the sense nodes and the middle nodes of two NOR stacks float while PARK is high, so each is given 1 Gohm to VREF or ground, which the operating point needs and the AC figures do not see. Both phase inputs are held low, because with PI high one more node of the NOR stacks floats.

The bench then runs `benches/gain.sp` with the same header and netlist and measures it with `benches/measure.py gain` over 40 chopping periods from 2.75 ms. It prints `agreement_db`, the magnitude of the model's gain at 100 Hz minus the transistor gain, together with `band_min_db`, `band_max_db` and `noise_uvrms` (0.5 to 150 Hz with the electrode model), and the parameters behind them. A parameter run that fails, or prints a line that does not parse, makes the bench exit with 1.

To run it at one corner:

```
make model CORNER=slow
```

## Results

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Transistor gain at 100 Hz (dB) | 39.974 | 39.959 | 39.980 | 39.954 |  |
| Model gain at 100 Hz (dB) | 39.973 | 39.967 | 39.977 | 39.968 |  |
| Agreement at 100 Hz (dB) | 0.0003 | 0.0078 | 0.0033 | 0.0142 | at most 0.2 |
| Lowest model gain, 10 to 150 Hz (dB) | 39.927 | 39.918 | 39.935 | 39.917 | at least 39.6 |
| Highest model gain, 10 to 150 Hz (dB) | 39.981 | 39.975 | 39.984 | 39.977 | at most 40.4 |
| Input noise, 0.5 to 150 Hz, electrodes included (uVrms) | 0.944 | 1.046 | 0.924 | 0.845 | at most 1.0 (stretch) |
| Input noise at 100 Hz (nV/rtHz) | 74.9 | 83.2 | 73.5 | 66.8 |  |
| Ripple peak per mV of OTA offset (mV) | 258 | 201 | 320 | 251 |  |
| Residual offset from the folding-node charge (uV) | 0.0088 | 0.0302 | 0.0012 | 0.0180 |  |
| Cin, one side (pF) | 10.008 | 10.997 | 9.019 | 10.994 |  |
| Cfb, one side (fF) | 100.08 | 109.97 | 90.19 | 109.95 |  |
| Capacitance at vg (pF) | 11.79 | 12.74 | 10.85 | 12.78 |  |
| Cc (pF) | 8.005 | 8.806 | 7.205 | 8.804 |  |
| gm1 (uS) | 33.1 | 28.4 | 36.9 | 35.4 |  |
| Pseudo-resistance, one side (Gohm) | 0.93 | 0.72 | 0.81 | 1.94 |  |
| Input switch path (kohm) | 2.9 | 7.9 | 1.4 | 13.7 |  |
| Electrode loading at 100 Hz (dB) | -0.022 | -0.024 | -0.020 | -0.024 |  |

The model figures come from block runs on the schematic with the extracted OTA, and the transistor gain from the whole circuit with the extracted OTA. Noise is an estimate from `.noise` of the held blocks, folded by the chopper, because ngspice has no periodic noise analysis.

Each corner was run with `signoff sim -j 1 signoff/intcia.toml model --corner C` and took about 4 minutes on one core, most of it in the chopping transient. The stretch noise row is missed at slow (1.046 uVrms against 1.0), where the pseudo-resistors and the input pair give the most noise. The kit's pseudo-resistor chains make about twice the thermal noise current of their conductance (13.9 against 7.2 fA/rtHz at slow), and the model takes the simulated current.

The planted fault `tests/faults/cin_row_missing.patch` leaves ten units out of the Cin array on the VGN side. With it the model reads 39.485 dB as its lowest band gain at tt, against the transistors' 39.511 dB at 100 Hz, so the model's band row fails while the agreement still holds. The sign-off plants this fault against the held gain row instead (the 100 Hz gain of the loop bench with the choppers held), which sees the same capacitor ratio in a run of seconds, where the model bench needs its chopping transient at every corner.

The residual offset from the folding-node charge alone is far below the 1.33 uV that the offset bench reads at tt without mismatch, so that charge is not the main path of the residual at the present sizing.

## Ripple-reduction loop results

| Figure | tt | slow | fast | cold |
|---|---|---|---|---|
| gm3 at zero correction (uS) | 2.96 | 2.54 | 3.31 | 3.14 |
| Sense capacitor Cs (fF) | 28.4 | 31.2 | 25.6 | 31.2 |
| Hold capacitor Ch (pF) | 2.059 | 2.265 | 1.854 | 2.265 |
| Loop gain gm3 / (fchop Cc) | 92.5 | 72.2 | 115.0 | 89.3 |
| Speed of the loop, ACQUIRE low (Hz) | 810 | 633 | 1007 | 781 |
| Ripple peak per mV of OTA offset, loop running (mV) | 2.70 | 2.69 | 2.70 | 2.72 |
| Capacitance the loop adds at each folding node (fF) | 18.4 | 19.7 | 17.6 | 19.5 |

These figures come from the model with block runs on the schematic and the extracted OTA, the tt column from the `model` bench (run `build/model-tt`, where agreement_db read 0.0075 dB, band_min_db 39.925 dB, band_max_db 39.979 dB and noise_uvrms 0.918 uVrms, each row met) and the others from the `model_parameters` review bench (run `build/model-params`). Because the loop gain is far above 1, the ripple with the loop is close to gm1 Vos / (4 gm3) and barely moves over the corners.

The ripple bench reads the transistors' steady triangle, each period projected on a unit triangle, at 3.16 mV at tt, 0.91 mV at fast and 1.66 mV at cold with the worst offsets (0.77, 1.14 and 0.82 mV), against 2.08, 3.08 and 2.23 mV from the model (run `build/me/rrl2`). While ACQUIRE is high the same run reads a speed of 804 Hz at tt and 811 Hz at fast, about half of the model's 1598 and 1988 Hz, so the continuous-time expression overestimates the speed of the sampled loop.

## ECG records

`model/ecg.py` runs the model over ten seconds of synthetic ECG at each corner (tt, slow, fast, cold). The electrode signal comes from neurokit2's `ecg_simulate` (ECGSYN, 72 beats a minute, fixed seed, 1 kHz), with its median removed and scaled so that the largest R wave is 1 mV. It is interpolated onto a grid of 16 points a chopping period and passed through `response` with that corner's parameters. The ripple is driven by the worst equivalent OTA offset of that corner's mismatch run, which is the vg difference plus the held OTA offset over 20 samples on the schematic (`review/vg_difference.py`).

A 50 Hz common-mode tone of 0.1 V peak sits on both leads. The model has no common-mode path of its own, so the tone enters only as the differential voltage that one lead's electrode model (51 kohm in parallel with 47 nF, the other lead having none) leaves across the Cin bottom plate. The rejection of the transistors comes from the `cmrr` review bench, not from this record.

The output swing is taken as the design's budget, VREF +/- 0.4 V at 1.08 V, at every corner. It is not measured on transistors. Stepping the servoed output level of the OTA, with an operating point and an AC point at each step, took about 150 s a corner, which is too long for this target.

To run the records, with the parameter runs and the mismatch run that they need:

```
make ecg CORES=3
```

The target runs the `model_parameters` review bench (`model/bench.py --parameters-only`, the block runs of the `model` bench without its chopping transient) into `build/ecg/parameters`, and the `vg_match` mismatch run into `build/ecg/offsets`. The mismatch run is on the schematic, because its held operating points fail on the extracted core. `vg_difference.py` exits with 1 when an offset misses its 0.5 mV budget, and the records still run. A missing or unparsed worst line, or a missing or malformed parameter file, stops them with exit status 1. The record with the least margin with the loop running is plotted to `doc/plots/ecg_record.png`.

Each corner prints these figures, with the corner as prefix (for example `fast_margin_mv`):

| Figure | Meaning |
|---|---|
| `offset_mv` | worst equivalent OTA offset of the mismatch run, which drives the ripple |
| `output_peak_mv` | largest OUT minus VREF over the record, with the open-loop ripple |
| `ripple_peak_mv` | peak of the steady chopper ripple without the ripple-reduction loop |
| `margin_mv` | swing budget minus the output peak, without the loop |
| `loop_output_peak_mv`, `loop_ripple_peak_mv`, `loop_margin_mv`, `loop_electrode_offset_mv` | the same figures with the loop running |
| `error_pct` | rms of the ripple-free output minus 100 times the ECG input, over the rms of 100 times the input |
| `electrode_offset_mv` | electrode offset difference that the swing still tolerates, (swing - ripple-free peak - ripple peak) / DC gain |
| `mains_out_uv` | 50 Hz tone at OUT through the electrode imbalance |

## ECG record results

These figures come from the model in run `build/ecg`, with parameters from block runs on the schematic with the extracted OTA and offsets from the schematic mismatch run of `vg_match`, in which all 160 held operating points were found.

| Figure | tt | slow | fast | cold |
|---|---|---|---|---|
| Worst OTA offset (mV) | -0.825 | -0.677 | -0.897 | -0.819 |
| Sample | tt_sample_20 | slow_sample_20 | fast_sample_20 | cold_sample_20 |
| Ripple peak, loop running (mV) | 2.23 | 1.82 | 2.42 | 2.23 |
| Output peak, loop running (mV) | 101.4 | 100.8 | 101.6 | 101.2 |
| Margin to 400 mV, loop running (mV) | 298.6 | 299.2 | 298.4 | 298.8 |
| Tolerated electrode offset difference, loop running (mV) | 3.01 | 3.02 | 3.01 | 3.02 |
| Ripple peak without the loop (mV) | 208.3 | 133.2 | 281.1 | 201.4 |
| Output peak without the loop (mV) | 307.4 | 232.2 | 380.3 | 300.4 |
| Margin to 400 mV without the loop (mV) | 92.6 | 167.8 | 19.7 | 99.6 |
| In-band error (%) | 1.01 | 1.15 | 0.90 | 1.11 |
| 50 Hz tone at OUT (uV) | 12.2 | 12.9 | 11.5 | 12.8 |

The loop's ripple per mV of offset is 2.69 to 2.72 mV at the four corners. The ripple bench reads 5.4 mV per mV at cold and 2.6 mV per mV at fast on the transistors (1 us average), so at cold the model gives about half the transistors' ripple.
