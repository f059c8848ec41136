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

<!-- results: written by doc/tables.py from no run yet; do not edit by hand -->
<!-- end of results -->

No sign-off run of the circuit with the ripple-reduction loop has been made yet, so the table is empty until `doc/tables.py` writes it from one. The figures of single-bench runs are in the design review and the user guide, each with its run.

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
