# Intcia datasheet

Intcia is a chopper-stabilised, capacitively coupled instrumentation amplifier for ECG electrodes, in IHP SG13G2 at 1.2 V. Its gain is set by the ratio of 100 unit MIM capacitors in Cin to one unit in Cfb, and chopping at 4 kHz moves the offset and 1/f noise of the input pair out of the 0.5 to 150 Hz band.

## Characteristics

The figures below come from the sign-off run named in the README, on transistor-level schematics with estimated wire loads. No block is drawn yet, so none of them is extracted. Noise is an estimate from `.noise` with the choppers held.

| Parameter | Condition | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|---|
| Gain at 100 Hz (dB) | choppers running, from the electrode source | 39.94 | 39.86 | 39.96 | 39.91 | 39.6 to 40.4 |
| Gain at 10 Hz (dB) | choppers running | 40.13 | | | | 39.6 to 40.4 |
| Gain at 150 Hz (dB) | choppers running | 39.97 | | | | 39.6 to 40.4 |
| Phase margin (deg) | choppers held, 2 pF | 90.1 | 90.3 | 90.6 | 90.6 | at least 55 |
| -3 dB bandwidth (kHz) | choppers held | | 3.85 | | | at least 2 (extracted) |
| Residual offset, worst of 20 samples (uV) | input-short mode, chopping | 41.5 | 50.3 | | | at most 25 |
| Input noise at 4 kHz (nV/rtHz) | choppers held, `.noise` estimate | 77.6 | 84.4 | 95.6 | 69.4 | at most 100 |
| Test-step gain error (%) | against the normal-mode gain | 0.17 | 1.73 | 0.25 | 0.60 | at most 2 |
| Supply current (uA) | choppers running | 4.20 | | | | at most 9 |
| Start-up (ms) | EN to within 10 mV, 2.5 mV at 100 Hz in | 3.0 | 3.0 | 3.0 | 3.0 | at most 10 |

All figures come from the run of `.ci/run` on commit d7dd78e, and the runs on e106ef3 and 6920726 gave the same figures. A blank cell is a corner that the specification does not ask for.

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 70 C, resistors and capacitors at wcs), fast (ff, 1.32 V, 0 C, bcs) and cold (ss, 1.08 V, 0 C, wcs).

## Operation

The electrodes drive INP and INN through the series switches, the input chopper and the two 10 pF input capacitors. The OTA keeps its inputs (vgp, vgn) at VCI, about 0.3 V, through the pseudo-resistors, and the feedback chopper returns OUT to the amplifier input through one 100 fF unit on each side. OUT therefore follows VREF + 100 (INP - INN), with a ripple at 4 kHz that carries the offset of the input pair. A sampling ADC that averages over whole chopping periods removes the ripple.

After EN rises, the logic holds SETTLE for 8 periods of CLK and PARK and SHORT for one period more, so the output is valid about 2.5 ms after EN. The same sequence follows every change of TM.

![Closed-loop gain with the choppers held](plots/closed_loop_gain.png)

![Loop gain and phase with the choppers held](plots/loop_gain.png)

![Start-up from EN with a 2.5 mV, 100 Hz input](plots/startup.png)

![Normal mode, then the test step](plots/test_step.png)

## Test modes

| TM | Mode | Use |
|---|---|---|
| 00 | normal | amplification |
| 01 | chop-stopped | the raw OTA offset appears at the output as a step of about Vos (Cin + Cfb + Cp)/Cfb |
| 10 | input-short | both inputs at VREF, for the residual offset with chopping |
| 11 | test-step | a 62.5 Hz square wave of 4 mV peak to peak enters at the amplifier input, so that you can check the gain without an input signal |

In test-step mode the output steps by 100 times 2 VDD Ctest/Cin, where Ctest/Cin = 1/600 (a T network of 1, 4 and 1 units against 100 units). Compare the measured step with 0.4 V at 1.2 V to obtain the gain.

## Limitations

The residual offset misses its limit of 25 uV for some mismatch samples, and the chop-stopped reading depends on the modes before it. Both stand in `signoff/pending`, with the other open items.
