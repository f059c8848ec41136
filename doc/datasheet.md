# Intcia datasheet

Intcia is a chopper-stabilised, capacitively coupled instrumentation amplifier for ECG electrodes, in IHP SG13G2 at 1.2 V. Its gain is set by the ratio of 100 unit MIM capacitors in Cin to one unit in Cfb, and chopping at 4 kHz moves the offset and 1/f noise of the input pair out of the 0.5 to 150 Hz band. It draws about 4.2 uA (5 uW at 1.2 V).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | supply and ground |
| INP, INN | input | VDD/2 common mode | electrode leads |
| OUT | output | VREF + 100 (INP - INN) | single-ended output into a 2 pF sampling load |
| VREF | input | VDD/2 | mid-supply reference |
| IREF | input | 100 nA into the pin | bias reference |
| CLK | input | 4 kHz, 50 % duty | chopping clock |
| EN | input | CMOS | low powers the amplifier down and resets the logic |
| TM1, TM0 | input | CMOS | test mode |

## Conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Electrode model, each lead | 51 kohm in parallel with 47 nF |
| Input common mode | VDD/2 |
| Chopping clock | 4 kHz with real edges (100 ns) |
| Reference current | 100 nA |
| Load | 2 pF |

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 70 C, resistors and capacitors at wcs), fast (ff, 1.32 V, 0 C, bcs) and cold (ss, 1.08 V, 0 C, wcs).

## Characteristics

Every row of the specification, and every row that the project adds, is listed below with its limit and its worst figure at each corner that the row names. The table is written by `doc/tables.py` from the values of the sign-off run named above it. The source column says what was simulated. "Extracted OTA" means the drawn OTA core from its capacitance extraction with the other blocks as transistor-level schematics with estimated wire loads. "Model" means the Python model in `model/intcia.py` with parameters from block runs at the same corner. Offsets are untrimmed. Noise is an estimate from `.noise` with the choppers held, because ngspice has no periodic noise analysis. A row at a crossing of the ranges carries its supply and temperature in its name.

<!-- results: written by doc/tables.py from the .ci/run of commit 0f72c84 on a clean clone, with the model rows from signoff sim of the model bench on commit 6f1df28 (build/scratch/model-fix); do not edit by hand -->
| Row | Limit | tt | slow | fast | cold | Source |
|---|---|---|---|---|---|---|
| Closed-loop gain at 100 Hz from the electrode source, choppers running, transistors (dB) | 39.6 to 40.4 | 39.96 | 39.95 | 39.97 | 39.94 | schematic |
| Closed-loop gain at 10 Hz from the electrode source, choppers running, transistors (dB) | 39.6 to 40.4 | 39.92 |  |  |  | schematic |
| Closed-loop gain at 150 Hz from the electrode source, choppers running, transistors (dB) | 39.6 to 40.4 | 39.97 |  |  |  | schematic |
| Loop phase margin with the choppers held and the 2 pF load, transistors (deg) | at least 55 | 90.41 | 92.85 | 89.81 | 95.30 | schematic |
| -3 dB bandwidth from the electrode source with the choppers held, extracted core (Hz) | at least 2000 |  | 4111.7 |  |  | schematic |
| Residual input offset with chopping, untrimmed, averaged over whole chopping periods (uV) | at most 25 | 17.81 | 20.28 |  |  | schematic |
| Input-referred noise at 4 kHz with the choppers held, an estimate from .noise (nV/rtHz) | at most 100 | 64.73 | 70.81 | 68.01 | 61.49 | schematic |
| Gain from the on-chip test step against the normal-mode gain, transistors (%) | at most 2 | 0.357 | 0.2248 | 0.4196 | 0.1337 | schematic |
| Supply current averaged over whole chopping periods, choppers running (uA) | at most 9 | 4.413 |  |  |  | schematic |
| Enable to the output's per-period mean staying within 10 mV of its final value (ms) | at most 10 | 3 | 3 | 2.75 | 3 | schematic |
| Model against transistors on the gain at 100 Hz (dB) | at most 0.2 | 0.008312 | 0.01728 | 0.005329 | 0.02288 | model and extracted |
| Lowest model gain from 10 to 150 Hz (dB) | at least 39.6 | 39.92 | 39.91 | 39.93 | 39.91 | model |
| Highest model gain from 10 to 150 Hz (dB) | at most 40.4 | 39.98 | 39.97 | 39.98 | 39.97 | model |
| Input noise from 0.5 to 150 Hz with the electrode model, on the model (uVrms) | at most 1 | 0.9184 | 1.014 | 0.8944 | 0.8143 | model |
| Self-checking bench failures around the reference model | at most 0 | 0 |  |  |  | RTL in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  |  |  | RTL in Icarus |
| Worst setup slack at the slow corner with a 5% derate, routed (ns) | at least 0 | 224999.1 |  |  |  | routed logic |
| Worst hold slack at the fast corner with a 5% derate, routed (ns) | at least 0 | 0.0845 |  |  |  | routed logic |
| Routing and antenna violations of the routed logic | at most 0 | 0 |  |  |  | routed logic |
| Gain from the on-chip test step against the normal-mode gain at fast process and 70 C, at 1.08 and 1.32 V (%) | at most 2 |  |  | 0.4037 |  | schematic |
| Gain from the on-chip test step against the normal-mode gain at fast process and 70 C, at 1.08 and 1.32 V (%) | at most 2 |  |  | 0.4179 |  | schematic |
| Steady chopper ripple at OUT, peak about the period mean, with the worst equivalent offset in series with the OTA input and the ripple-reduction loop running (mV) | at most 10 |  |  | 2.37 | 3.74 | schematic |
| Closed-loop gain at 100 Hz from the electrode source with the choppers held, transistors (dB) | 39.6 to 40.4 | 39.98 | 39.98 | 39.96 | 39.99 | schematic |
| Residual input offset of the offset bench without mismatch (uV) | at most 25 | 7.49 | 6.745 |  |  | schematic |
| Smallest saturation margin, Vds minus Vdsat, of the tail, pair, folding sinks, NMOS and PMOS cascodes and mirror, choppers held (mV) | at least 50 | 52.29 | 51.14 | 55.04 | 50.25 | schematic |
| Smallest saturation margin of the first stage at fast process, 1.08 V and 70 C (mV) | at least 50 |  |  | 50.22 |  | schematic |
| Loop phase margin with the choppers held and the 2 pF load at fast process, 1.08 V and 70 C (deg) | at least 55 |  |  | 90.24 |  | schematic |
| Input noise density at 4 kHz with the choppers held at fast process, 1.08 V and 70 C, an estimate from .noise (nV/rtHz) | at most 100 |  |  | 81.51 |  | schematic |
| Supply current with EN low, averaged over two whole clock periods (nA) | -1 to 50 | 1.934 | 0.922 | 6.795 | -0.2284 | schematic |
| Supply current with EN low at fast process, 1.32 V and 70 C, averaged over two whole clock periods (nA) | -1 to 50 |  |  | 43.17 |  | schematic |
| Unity-gain frequency into Cc with the choppers held and a 2 pF load, extracted core (MHz) | at least 0.3 | 0.7821 | 1.055 | 0.7015 | 1.431 | extracted |
| Largest difference between the couplings of PI, PIB, pi_n, pib_n to fold_p and fold_n, and of OUT to VGP and VGN (%) | at most 20 | 1.28 |  |  |  | extracted |
| Difference of the DC currents into FOLDP and FOLDN at zero correction, extracted loop (nA) | at most 2 | 1.598e-07 | 3.29e-07 | 3.149e-07 | 0.0009979 | extracted |
<!-- end of results -->

A blank cell is a corner that the row does not name. The logic and flow rows are judged once, at tt, because Icarus has no corner and the flow times its own slow and fast libraries.

## Further characteristics at tt

These figures come from short transistor runs at tt outside CI (`make review-rejection`, runs `build/review/rejection` and `build/review/rejection-mismatch`), with the extracted OTA. Each run is 22.8 ms from EN, and the tones are fitted over the last 20 ms.

| Parameter | Condition | Without mismatch | 3 mismatch samples |
|---|---|---|---|
| Differential input impedance at 100 Hz (Mohm) | mean current of the electrodes at the pins | 11.6 (-21.5 deg) | 11.5 to 12.1 |
| CMRR at 50 Hz (dB) | 0.1 V peak on both electrodes, matched electrode models | 98.5 | 70.6 to 88.1 |
| PSRR at 100 Hz (dB) | 10 mV peak on VDD, IREF and VREF clean | 74.9 | not run |

The input impedance is that of the chopped Cin, about 1/(4 fchop Cin) for each side in series, with the pin and bottom-plate capacitance in parallel. Against the 51 kohm electrode model it costs about 0.02 dB of gain (model, electrode loading).

## Residual offset in the steady state

The offset row is read over four chopping periods from 8.75 ms, after ACQUIRE; in the `.ci/run` of commit 0f72c84 it reads 20.28 uV at slow and 17.81 uV at tt, worst of 20 samples each. The replays below were made on the circuit before the Ctest tee nodes were held at VREF, and were not repeated on this circuit. Replayed to 45 ms (`review/steady.py`, run `build/review/steady_slow`, schematic blocks with the extracted OTA core), the two worst slow samples of a single offset run (`build/me/offset3`, 20.52 uV worst of 20) read 20.52 and 15.89 uV in that window and 20.49 and 15.66 uV from 42 ms. The three worst tt samples (`build/me/offset3tt`, replays `build/review/steady_tt`) read 18.96, 16.52 and 14.35 uV in the window and 21.66, 15.93 and 13.04 uV from 42 ms, so the worst tt sample still drifts by 2.7 uV after the window. The plot shows the worst slow sample, each point the mean of one chopping period divided by the gain of 100. `make steady-plot` draws it again from a replay folder.

![Input offset of the worst slow sample, period by period, from EN to 45 ms](plots/offset_steady.png)

## Ten-second ECG records

`make ecg` runs the model over ten seconds of synthetic ECG (ECGSYN from neurokit2 with a fixed seed, 72 beats a minute, R waves of 1 mV) with 0.1 V of 50 Hz on both leads, at each corner with that corner's block parameters and the ripple-reduction loop running. The ripple is driven by the worst equivalent OTA offset of the mismatch run at that corner (the vg difference plus the held OTA offset, 20 samples on the schematic). The output swing is the design's budget, VREF +/- 0.4 V at 1.08 V, applied at every corner. The figures below come from the model in run `build/ecg`, with parameters from block runs on the schematic with the extracted OTA core.

| Figure | tt | slow | fast | cold |
|---|---|---|---|---|
| Equivalent OTA offset, worst of 20 samples (mV) | 0.825 | 0.677 | 0.897 | 0.819 |
| Steady ripple peak, loop running (mV) | 2.23 | 1.82 | 2.42 | 2.23 |
| Output peak, ripple included (mV) | 101.4 | 100.8 | 101.6 | 101.2 |
| Margin to the output swing (mV) | 298.6 | 299.2 | 298.4 | 298.8 |
| Largest electrode offset difference tolerated (mV) | 3.01 | 3.02 | 3.01 | 3.02 |
| Steady ripple peak without the loop (mV) | 208.3 | 133.2 | 281.1 | 201.4 |
| Margin without the loop (mV) | 92.6 | 167.8 | 19.7 | 99.6 |
| In-band error against a gain of 100 (% rms) | 1.01 | 1.15 | 0.90 | 1.11 |
| 50 Hz at OUT through one lead's electrode model (uV) | 12.2 | 12.9 | 11.5 | 12.8 |

With the loop running, the ripple stays under 2.5 mV peak at every corner and the record leaves about 298 mV of the swing, which an electrode offset difference of about 3 mV uses up. The 300 mV of an ECG monitor therefore still needs the DC servo, which is later work. Without the loop the fast record would leave 19.7 mV. The in-band error comes mostly from the electrode loading of the chopped input at low frequencies. The 50 Hz line enters the model only through the electrode imbalance, so use the CMRR above for the transistors' own rejection.

The model's ripple with the loop is close to gm1 Vos / (4 gm3), 2.69 to 2.72 mV for every mV of offset at the four corners. The ripple bench reads the transistors at 4.42 mV at cold and 2.95 mV at fast with offsets of 0.82 and 1.14 mV (1 us average), so at cold the transistors give about twice the model's ripple per mV. Take the loop rows as an estimate (see "Chopper ripple"). Before the loop was added, a transistor run at cold for 100 ms with 0.42 mV in series with the OTA input (`make review-ripple`) settled to a ripple of 150 to 170 mV peak to peak, about 85 mV peak, against 105 mV from the model.

## Chopper ripple

The offset of the input pair, together with the vg difference that the mismatch of the pseudo-resistors leaves, reaches the demodulating chopper as a current that ramps the Miller capacitor, so OUT carries a 4 kHz triangle. Without the ripple-reduction loop its peak is gm1 Vos / (4 fchop Cc), 197 to 313 mV for every mV of equivalent offset. The loop senses the triangle on two 28 fF capacitors and returns a current through gm3 into the folding nodes ahead of the demodulating chopper, which divides the peak by 1 + gm3 / (fchop Cc). The equations are given in "Intcia model", section "Equations".

| Corner | Equivalent offset (mV) | Model, without the loop (mV) | Model, with the loop (mV) | Transistors, 1 us average (mV) | Transistors, raw peak (mV) | Transistors, triangle (mV) |
|---|---|---|---|---|---|---|
| tt | 0.77 | 194.4 | 2.08 | 5.51 | 15.60 | 3.16 |
| slow | 0.60 | 118.1 | 1.61 | not run | not run | not run |
| fast | 1.14 | 357.2 | 3.08 | 2.95 | 15.66 | 0.91 |
| cold | 0.82 | 201.7 | 2.23 | 4.42 | 12.17 | 1.66 |

| Corner | gm3 (uS) | Loop gain gm3 / (fchop Cc) | Model speed (Hz) | Model speed, ACQUIRE high (Hz) | Transistors, ACQUIRE high (Hz) |
|---|---|---|---|---|---|
| tt | 2.96 | 92.5 | 810 | 1598 | 804 |
| slow | 2.54 | 72.2 | 633 | 1249 | not run |
| fast | 3.31 | 115.0 | 1007 | 1988 | 811 |
| cold | 3.14 | 89.3 | 781 | 1541 | not read |

The model figures come from block runs with the extracted OTA core and the other blocks as schematics: the `model` bench at tt (run `build/model-tt`) and the `model_parameters` review bench at slow, fast and cold (run `build/model-params`). gm3 is read with the loop held at zero correction, from an antiphase current into the two copy capacitors to the difference of the currents into the folding nodes. The transistor figures come from the `ripple` bench of the whole circuit with the extracted OTA core and the other blocks as schematics (run `build/me/rrl2`), with the worst equivalent offset of each corner in series with the OTA input and the loop running. Slow was not part of that run. No transistor run without the loop was made at these offsets. Before the loop was added, a run at cold with 0.42 mV settled to about 85 mV peak against 105 mV from the model (see "Ten-second ECG records").

The ripple row of the specification is read as the ripple bench's `ripple_mv`. OUT is split into chopping periods, and each period is averaged over a sliding window of 1 us before the largest distance from its mean is taken, over the periods from 8.75 ms (after ACQUIRE ends) to 14 ms. The average removes the glitches of tens of nanoseconds that every chopper edge leaves at OUT, which the loop cannot remove and which a sampling ADC that averages over the period does not see. The raw peak (`ripple_raw_mv`) is the same distance without the average and holds those glitches. The triangle column is the median over the same periods of each period's projection on a unit triangle, which drops the glitches and the period mean, and it is the figure that compares with the model.

After every edge the transistor output steps by a few mV and relaxes over most of the half period (see the plot), which the model leaves out and the 1 us average keeps, so the averaged peak is 1.7 to 3.2 times the triangle. The model's triangle with the loop is 0.66 times the transistors' at tt, 1.3 times at cold and 3.4 times at fast, where the transistors' triangle still grows over the bench's window (from 0.80 to 1.09 mV). Take it as an estimate within a factor of 3.5. The model's speed is the continuous-time one and leaves out the delay of the copies, which are made once a period, and it reads about twice the transistors' speed while ACQUIRE is high. The loop also adds 18 to 20 fF at each folding node, which raises the model's residual offset from the folding-node charge by about 5 % (0.027 uV at tt), still far below the offset bench. The ECG records above carry the ripple with the loop.

![OUT minus VREF over two chopping periods at cold with the worst offset sample, loop running](plots/ripple_cold.png)

The plot shows the last two whole chopping periods of the `ripple` bench at cold (0.82 mV, run `build/model-ripple-cold`, extracted OTA core and the other blocks as schematics, which read the same 4.419 mV as `build/me/rrl2`), raw in grey and after the 1 us average. `make plots` draws it again from the sign-off run.

## Operation

The electrodes drive INP and INN through the series switches, the input chopper and the two 10 pF input capacitors. The OTA keeps its inputs (vgp, vgn) at VCI, about 0.3 V, through the pseudo-resistors, and the feedback chopper returns OUT to the amplifier input through one 100 fF unit on each side. OUT therefore follows VREF + 100 (INP - INN), with a ripple at 4 kHz that carries the offset of the input pair. A sampling ADC that averages over whole chopping periods removes the ripple. The offset of the input pair leaves a triangle at 4 kHz, which the ripple-reduction loop senses at OUT and cancels at the folding nodes of the OTA. The input is AC-coupled only in the chopped sense, so an electrode offset difference passes with the full gain, and the DC servo that would remove it is later work. The ECG records give the largest electrode offset difference that the output swing tolerates.

After EN rises, the logic holds SETTLE for 8 periods of CLK, PARK and SHORT for one period more, and then ACQUIRE for 24 periods with the electrodes connected and the loop closed. The output is valid when ACQUIRE ends, about 8.5 ms after EN, and in test-step mode the step starts then. While PARK is high, OUT is held at VREF, so every mode starts from the same state. The same sequence follows every change of TM. When the change leaves test-step with the step running, the step stops one period before the sequence starts.

![Closed-loop gain in the band: model lines at each corner, chopping transients as points](plots/gain_band.png)

![Input noise density in the band from the model, with and without the electrode model](plots/noise_density.png)

![Closed-loop gain with the choppers held, at slow](plots/closed_loop_gain.png)

![Loop gain and phase with the choppers held](plots/loop_gain.png)

![Start-up from EN with a 2.5 mV, 100 Hz input](plots/startup.png)

![The test step, in test-step mode from EN](plots/test_step.png)

![Ten-second ECG record at fast on the model with the loop running, run build/ecg](plots/ecg_record.png)

![The drawn OTA core](plots/ia_ota_layout.png)

![The drawn ripple-reduction loop](plots/ia_rrl_layout.png)

![The routed control logic](plots/ia_ctrl_layout.png)

## Test modes

| TM | Mode | Use |
|---|---|---|
| 00 | normal | amplification |
| 01 | chop-stopped | the raw OTA offset appears at the output as a step of about Vos (Cin + Cfb + Cp)/Cfb |
| 10 | input-short | both inputs at VREF, for the residual offset with chopping |
| 11 | test-step | a 62.5 Hz square wave of 4 mV peak to peak enters at the amplifier input, so that you can check the gain without an input signal |

In test-step mode the output steps by 100 times 2 VDD Ctest/Cin, where Ctest/Cin = 1/600 (a T network of 1, 4 and 1 units against 100 units). Compare the measured step with 0.4 V at 1.2 V to obtain the gain. The gain obtained this way lies 0.36, 0.22, 0.42 and 0.13 % below the normal-mode gain at tt, slow, fast and cold, and 0.40 and 0.42 % below it at ff, 70 C with 1.08 and 1.32 V (`teststep` bench, the `.ci/run` of commit 0f72c84, schematic with the extracted OTA core; the step is read in test-step mode from EN, the normal-mode gain in a run of its own). Between test-step visits the tee nodes of the T networks are held at VREF.

## Limitations

In chop-stopped mode the output leaves VREF with the pseudo-resistor time constant, so read the raw offset within a millisecond of the release (at fast process, 70 C and 1.08 V the output reached the rail about 60 ms after it).

The pair's gate current flows through the pseudo-resistor chains, and their mismatch leaves a difference between vgp and vgn that adds to the amplifier's own offset. On the circuit before the first-stage repair the sum reached 0.77 mV at tt, 0.60 mV at slow, 1.14 mV at fast and 0.82 mV at cold over 20 mismatch samples (schematic). Without the ripple-reduction loop each millivolt of it would leave about 250 mV of chopper ripple at OUT. With the loop, these offsets leave a few millivolts (see the chopper ripple above).

With mismatch, the output of the circuit before the loop settled within 10 mV only after about 45 ms at slow, because the vg difference settled with the pseudo-resistor time constant. That run has not been repeated with the loop. The integrated noise of the stretch row is missed at slow. These items stand in `signoff/pending` with their figures.
