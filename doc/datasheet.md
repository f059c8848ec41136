# Intcia datasheet

Intcia is a chopper-stabilised, capacitively coupled instrumentation amplifier for ECG electrodes, in IHP SG13G2 at 1.2 V. Its gain is set by the ratio of 100 unit MIM capacitors in Cin to one unit in Cfb, and chopping at 4 kHz moves the offset and 1/f noise of the input pair out of the 0.5 to 150 Hz band.

## Characteristics

The figures below come from the run of `.ci/run` on commit 0fbccb0 named in the README. The OTA core is simulated from its extracted layout (capacitance only), and the other blocks from their transistor-level schematics with estimated wire loads. Noise is an estimate from `.noise` with the choppers held. Offsets are untrimmed.

| Parameter | Condition | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|---|
| Gain at 100 Hz (dB) | choppers running, from the electrode source | 39.974 | 39.960 | 39.980 | 39.954 | 39.6 to 40.4 |
| Gain at 10 Hz (dB) | choppers running, one whole 10 Hz period | 39.922 | | | | 39.6 to 40.4 |
| Gain at 150 Hz (dB) | choppers running, same run | 39.978 | | | | 39.6 to 40.4 |
| Phase margin (deg) | choppers held, 2 pF | 90.8 | 91.1 | 90.6 | 91.3 | at least 55 |
| Loop crossover (kHz) | choppers held, 2 pF | 5.55 | 4.40 | 6.72 | 5.47 | |
| -3 dB bandwidth (kHz) | choppers held | | 4.55 | | | at least 2 (extracted) |
| Residual offset, worst of 20 samples (uV) | input-short mode, chopping, untrimmed | 12.1 | 12.9 | | | at most 25 |
| Residual offset without mismatch (uV) | same bench | 1.33 | 0.63 | | | |
| Input noise at 4 kHz (nV/rtHz) | choppers held, `.noise` estimate | 66.0 | 73.0 | 69.6 | 60.3 | at most 100 |
| Test-step gain error (%) | against the normal-mode gain, equal windows | 0.38 | 0.29 | 0.44 | 0.16 | at most 2 |
| Supply current (uA) | choppers running | 4.22 | | | | at most 9 |
| Start-up (ms) | EN to within 10 mV, 2.5 mV at 100 Hz in | 3.0 | 3.0 | 3.0 | 3.0 | at most 10 |
| OTA unity-gain frequency (MHz) | ia_ota alone into Cc, extracted | 0.44 | 0.41 | 0.46 | 0.59 | at least 0.3 |

A blank cell is a corner that the specification does not ask for. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 70 C, resistors and capacitors at wcs), fast (ff, 1.32 V, 0 C, bcs) and cold (ss, 1.08 V, 0 C, wcs).

## Operation

The electrodes drive INP and INN through the series switches, the input chopper and the two 10 pF input capacitors. The OTA keeps its inputs (vgp, vgn) at VCI, about 0.3 V, through the pseudo-resistors, and the feedback chopper returns OUT to the amplifier input through one 100 fF unit on each side. OUT therefore follows VREF + 100 (INP - INN), with a ripple at 4 kHz that carries the offset of the input pair. A sampling ADC that averages over whole chopping periods removes the ripple.

After EN rises, the logic holds SETTLE for 8 periods of CLK and PARK and SHORT for one period more, so the output is valid about 2.5 ms after EN. While PARK is high, OUT is held at VREF, so every mode starts from the same state. The same sequence follows every change of TM.

![Closed-loop gain with the choppers held](plots/closed_loop_gain.png)

![Loop gain and phase with the choppers held](plots/loop_gain.png)

![Start-up from EN with a 2.5 mV, 100 Hz input](plots/startup.png)

![Normal mode, then the test step](plots/test_step.png)

![The drawn OTA core](plots/ia_ota_layout.png)

## Test modes

| TM | Mode | Use |
|---|---|---|
| 00 | normal | amplification |
| 01 | chop-stopped | the raw OTA offset appears at the output as a step of about Vos (Cin + Cfb + Cp)/Cfb |
| 10 | input-short | both inputs at VREF, for the residual offset with chopping |
| 11 | test-step | a 62.5 Hz square wave of 4 mV peak to peak enters at the amplifier input, so that you can check the gain without an input signal |

In test-step mode the output steps by 100 times 2 VDD Ctest/Cin, where Ctest/Cin = 1/600 (a T network of 1, 4 and 1 units against 100 units). Compare the measured step with 0.4 V at 1.2 V to obtain the gain.

## Limitations

In chop-stopped mode the output leaves VREF with the pseudo-resistor time constant, so read the raw offset within a millisecond of the release (at fast process, 70 C and 1.08 V the output reached the rail about 60 ms after it). The difference between vgp and vgn that the pair's gate current leaves across the pseudo-resistors adds to the amplifier's own offset, and the sum exceeds the 0.5 mV budget of the output swing for some mismatch samples at cold and at slow. At fast process, 1.08 V and 70 C the noise at 4 kHz is 109.8 nV/rtHz. These items, the model, the logic bench and flow stand in `signoff/pending`.
