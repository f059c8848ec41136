# Intcia

Intcia is a chopper-stabilised, capacitively coupled instrumentation amplifier (CCIA) for the ECG front end of a wearable patch, in IHP SG13G2 at 1.2 V. It amplifies the differential electrode signal by 40 dB (Cin/Cfb = 100) into a 2 pF sampling load and draws about 4.4 uA. The input chopper moves the signal to the 4 kHz chopping frequency ahead of the input capacitors, the OTA demodulates it at the folding nodes of its first stage, and the feedback chopper returns the output through Cfb. The offset and 1/f noise of the input pair therefore leave the band as a 4 kHz ripple, which a ripple-reduction loop (ia_rrl) senses at OUT and cancels at the folding nodes. Four test modes (normal, chop-stopped, input-short and test-step) are selected on TM[1:0], and a SystemVerilog controller settles the amplifier after EN and after every mode change. The OTA core and the ripple-reduction loop are drawn. Every bench simulates the extracted OTA core, while the drawn loop signs off on its own and the whole-circuit benches simulate its schematic. A Python model with parameters from block runs at each corner carries the ten-second ECG records, and the control logic has its own self-checking testbench and goes through the stock OpenROAD flow. A DC servo for electrode offset is not built yet.

```
 INP ──┬─────────┐ ┌─────────┐ Cin  vgp  ┌─────────────────────────┐
       │ input   ├─┤ input   ├──||──┬────┤+ ia_ota                 │
       │ short   │ │ chopper ├──||──┼─┬──┤- PMOS pair, folded      ├──┬── OUT ── 2 pF
 INN ──┴─────────┘ └─────────┘ Cin  │ │  │  cascode, demodulating  │  │
        ia_input               vgn  │ │  │  and mirror choppers,   │  │
        Ctest tee ─ step drive ─────┤ │  │  Miller stage, nulling  │  │
        pseudo-resistors to VCF, ───┤ │  │  device and replica     │  │
        settle to VCI (ia_feedback) │ │  └──────┬──────────▲───────┘  │
                                    │ │   fold_p, fold_n   │ gm3      │
                                    │ │         ia_rrl ◄── sense ─────┤
                                    └─┴── Cfb ── feedback chopper ────┴── VREF
 IREF ── ia_bias ── bias lines, VCI, VPR, VCF (vg common-mode loop)
                                         CLK, EN, TM ── ia_ctrl ── ia_clock ── phases
```

## Results

The table is written by `doc/tables.py` from the `spec/values.csv` of a sign-off run, and gives the worst figure of each row over the corners it names. The datasheet (`doc/datasheet.md`) gives every corner. "Extracted OTA" means the drawn core from its capacitance extraction with the other blocks as transistor-level schematics with estimated wire loads. Noise is an estimate from `.noise` with the choppers held, because ngspice has no periodic noise analysis.

<!-- results: written by doc/tables.py from the .ci/run of commit 0f72c84 on a clean clone, with the model rows from signoff sim of the model bench on commit 6f1df28 (build/scratch/model-fix); do not edit by hand -->
| Row | Limit | Worst | Corners run | Source | Status |
|---|---|---|---|---|---|
| Closed-loop gain at 100 Hz from the electrode source, choppers running, transistors | 39.6 to 40.4 dB | 39.94 dB at cold | tt, slow, fast, cold | schematic | met |
| Closed-loop gain at 10 Hz from the electrode source, choppers running, transistors | 39.6 to 40.4 dB | 39.92 dB | tt | schematic | met |
| Closed-loop gain at 150 Hz from the electrode source, choppers running, transistors | 39.6 to 40.4 dB | 39.97 dB | tt | schematic | met |
| Loop phase margin with the choppers held and the 2 pF load, transistors | at least 55 deg | 89.81 deg at fast | tt, slow, fast, cold | schematic | met |
| -3 dB bandwidth from the electrode source with the choppers held, extracted core | at least 2000 Hz | 4111.7 Hz | slow | schematic | met |
| Residual input offset with chopping, untrimmed, averaged over whole chopping periods | at most 25 uV | 20.28 uV at slow | tt, slow (20 samples) | schematic | met |
| Input-referred noise at 4 kHz with the choppers held, an estimate from .noise | at most 100 nV/rtHz | 70.81 nV/rtHz at slow | tt, slow, fast, cold | schematic | met |
| Gain from the on-chip test step against the normal-mode gain, transistors | at most 2 % | 0.4196 % at fast | tt, slow, fast, cold | schematic | met |
| Supply current averaged over whole chopping periods, choppers running | at most 9 uA | 4.413 uA | tt | schematic | met |
| Enable to the output's per-period mean staying within 10 mV of its final value | at most 10 ms | 3 ms at tt | tt, slow, fast, cold | schematic | met |
| Model against transistors on the gain at 100 Hz | at most 0.2 dB | 0.02288 dB at cold | tt, slow, fast, cold | model and extracted | met |
| Lowest model gain from 10 to 150 Hz | at least 39.6 dB | 39.91 dB at slow | tt, slow, fast, cold | model | met |
| Highest model gain from 10 to 150 Hz | at most 40.4 dB | 39.98 dB at fast | tt, slow, fast, cold | model | met |
| Input noise from 0.5 to 150 Hz with the electrode model, on the model | at most 1 uVrms | 1.014 uVrms at slow | tt, slow, fast, cold | model | missed (stretch row) |
| Self-checking bench failures around the reference model | at most 0  | 0 | tt | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | at most 0  | 0 | tt | RTL in Icarus | met |
| Worst setup slack at the slow corner with a 5% derate, routed | at least 0 ns | 224999.1 ns | tt | routed logic | met |
| Worst hold slack at the fast corner with a 5% derate, routed | at least 0 ns | 0.0845 ns | tt | routed logic | met |
| Routing and antenna violations of the routed logic | at most 0  | 0 | tt | routed logic | met |
| Gain from the on-chip test step against the normal-mode gain at fast process and 70 C, at 1.08 and 1.32 V | at most 2 % | 0.4037 % | fast | schematic | met |
| Gain from the on-chip test step against the normal-mode gain at fast process and 70 C, at 1.08 and 1.32 V | at most 2 % | 0.4179 % | fast | schematic | met |
| Steady chopper ripple at OUT, peak about the period mean, with the worst equivalent offset in series with the OTA input and the ripple-reduction loop running | at most 10 mV | 3.74 mV at cold | fast, cold | schematic | met |
| Closed-loop gain at 100 Hz from the electrode source with the choppers held, transistors | 39.6 to 40.4 dB | 39.96 dB at fast | tt, slow, fast, cold | schematic | met |
| Residual input offset of the offset bench without mismatch | at most 25 uV | 7.49 uV at tt | tt, slow | schematic | met |
| Smallest saturation margin, Vds minus Vdsat, of the tail, pair, folding sinks, NMOS and PMOS cascodes and mirror, choppers held | at least 50 mV | 50.25 mV at cold | tt, slow, fast, cold | schematic | met |
| Smallest saturation margin of the first stage at fast process, 1.08 V and 70 C | at least 50 mV | 50.22 mV | fast | schematic | met |
| Loop phase margin with the choppers held and the 2 pF load at fast process, 1.08 V and 70 C | at least 55 deg | 90.24 deg | fast | schematic | met |
| Input noise density at 4 kHz with the choppers held at fast process, 1.08 V and 70 C, an estimate from .noise | at most 100 nV/rtHz | 81.51 nV/rtHz | fast | schematic | met |
| Supply current with EN low, averaged over two whole clock periods | -1 to 50 nA | -0.2284 nA at cold | tt, slow, fast, cold | schematic | met |
| Supply current with EN low at fast process, 1.32 V and 70 C, averaged over two whole clock periods | -1 to 50 nA | 43.17 nA | fast | schematic | met |
| Unity-gain frequency into Cc with the choppers held and a 2 pF load, extracted core | at least 0.3 MHz | 0.7015 MHz at fast | tt, slow, fast, cold | extracted | met |
| Largest difference between the couplings of PI, PIB, pi_n, pib_n to fold_p and fold_n, and of OUT to VGP and VGN | at most 20 % | 1.28 % | tt | extracted | met |
| Difference of the DC currents into FOLDP and FOLDN at zero correction, extracted loop | at most 2 nA | 0.0009979 nA at cold | tt, slow, fast, cold | extracted | met |
<!-- end of results -->

In that run every row of the specification was met at every corner it names except the two model rows, and the four planted faults were caught; it ended SIGNOFF FAIL on those rows. The model's network deck read the Ctest tee's unit as part of Cfb once the tee nodes were held at VREF (Cfb 150 fF, model gain 36.4 dB); with the deck mended (commit 6f1df28) the model bench at the four corners meets its rows (agreement 0.023 dB worst, band 39.91 to 39.98 dB), and those are the model rows of the table. The commit with that mend was not run through a whole `.ci/run`. The model's noise stretch row is missed at slow (1.014 uVrms). The residual offset row reads 20.28 uV at slow and 17.81 uV at tt over 20 mismatch samples each; on the circuit before the tee nodes were held at VREF (20.52 uV at slow), replays to 45 ms kept the two worst slow samples within 0.24 uV of their window figures, while the worst tt sample drifted from 18.96 to 21.66 uV (datasheet, "Residual offset in the steady state"); the replays were not repeated on this circuit.

The project needs the `signoff` command, which runs every bench at its corners and judges each row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its best figure and reason, and `make test` prints that list at its end. The design review (`doc/design_review.rst`) names the runs kept out of CI and what they found.

## Running it

You need the tools below on the PATH and the IHP SG13G2 kit under `PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at its corners and judges each row of the specification |
| ngspice 45 with XSPICE and OSDI | circuit simulation |
| Icarus Verilog (`iverilog`, `vvp`) | the control logic, co-simulated inside ngspice through `d_cosim` |
| Python 3 with `venv` | waveform measurements, the model, plots, the layout script and their tests, with the packages of `requirements.txt` (neurokit2 for the synthetic ECG) |
| KLayout's Python module in `PYTHON_EXE` | the kit's PCells for the drawn blocks, and the project's own rule script |
| KLayout, Magic and netgen | DRC, LVS and extraction of the drawn blocks, run by `signoff` |
| OpenROAD and Yosys, with OpenROAD-flow-scripts in `FLOW_HOME` | the stock flow of the control logic on sg13g2_stdcell (`flow/flow.py`) |

To run the whole circuit at the typical corner and print its figures (the main job):

```
make typical
```

To run the tests, which are the project's own short tests followed by `signoff run` on every configuration in `signoff/` at every corner:

```
make test
```

On first use, make creates a Python environment in `build/venv` from `requirements.txt`. `.ci/run` installs the system packages and then calls `make test`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which the test target prints at its end.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | supply and ground |
| INP, INN | input | VDD/2 common mode | electrode leads |
| OUT | output | VREF + 100 (INP - INN) | single-ended output into a 2 pF load |
| VREF | input | VDD/2 | mid-supply reference |
| IREF | input | 100 nA into the pin | bias reference |
| CLK | input | 4 kHz, 50 % duty | chopping clock |
| EN | input | CMOS | low powers the amplifier down and resets the logic |
| TM1, TM0 | input | CMOS | test mode |

| TM | Mode | Choppers | Amplifier input | Test step |
|---|---|---|---|---|
| 00 | normal | running | electrodes | off |
| 01 | chop-stopped | held straight | electrodes | off |
| 10 | input-short | running | both sides at VREF | off |
| 11 | test-step | running | both sides at VREF | 62.5 Hz, 4 mV peak to peak at the input |

After EN rises and after every change of TM, the logic runs the release sequence below. SETTLE holds vgp and vgn at VCI, the input at VREF and both Cfb plates and OUT at VREF. SETTLE falls first, and one clock period later PARK and SHORT release the feedback chopper, OUT and the input. ACQUIRE then stays high for 24 periods with the electrodes connected as the mode asks and the main loop closed, so that the ripple-reduction loop can settle at its fast rate. The output is valid when ACQUIRE falls. In test-step mode the step starts only then, because a step during ACQUIRE would reach the settling loops as an error at OUT. While EN is low, PARK holds OUT at VREF and ACQUIRE is low.

| State | Clock periods | Lines high | Falls at, for EN rising at 50 us |
|---|---|---|---|
| SETTLE | 8 | SETTLE, PARK, SHORT | 2.270 ms |
| PARK | 1 | PARK, SHORT | 2.520 ms |
| ACQUIRE | 24 | ACQUIRE, and SHORT in input-short and test-step modes | 8.520 ms |

The times hold for the clock of `benches/environment.inc`, whose rising edges fall at 20 us plus whole periods of 250 us. The first two rising edges after EN release the reset, so SETTLE after EN ends on the ninth. After a change of TM the sequence starts on the second rising edge after the edge that samples the new TM. When TM leaves test-step while the step runs, the step stops on that edge and the sequence starts one period later, so that the closed loop brings OUT back from the step plateau before it is parked. If TM is back at test-step by then, the step starts again from its first half period without a new sequence.

In chop-stopped mode the ripple-reduction loop is held with its correction steered away from the folding nodes, so the raw offset reads in full. The output leaves VREF with the pseudo-resistor time constant (at fast process, 70 C and 1.08 V it reached the rail about 60 ms after the release in `make review-hold`), so read the raw offset within a millisecond of the release.

The user guide (`doc/guide.md`) lists the make targets, the design files, the simulation settings and the CPU time of each bench.
