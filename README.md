# Intcia

Intcia is a chopper-stabilised, capacitively coupled instrumentation amplifier (CCIA) for the ECG front end of a wearable patch, in IHP SG13G2 at 1.2 V. It amplifies the differential electrode signal by 40 dB (Cin/Cfb = 100) into a 2 pF sampling load and draws about 4 uA. The input chopper moves the signal to the 4 kHz chopping frequency ahead of the input capacitors, the OTA demodulates it at the folding nodes of its first stage, and the feedback chopper returns the output through Cfb. The offset and 1/f noise of the input pair therefore leave the band as a 4 kHz ripple. Four test modes (normal, chop-stopped, input-short and test-step) are selected on TM[1:0], and a SystemVerilog controller settles the amplifier after EN and after every mode change. The OTA core is drawn, and every bench simulates its extracted netlist. A Python model with parameters from block runs at each corner carries the ten-second ECG records, and the control logic has its own self-checking testbench and goes through the stock OpenROAD flow.

```
 INP ──┬─────────┐ ┌─────────┐ Cin  vgp  ┌─────────────────────────┐
       │ input   ├─┤ input   ├──||──┬────┤+ ia_ota                 │
       │ short   │ │ chopper ├──||──┼─┬──┤- PMOS pair, folded      ├──┬── OUT ── 2 pF
 INN ──┴─────────┘ └─────────┘ Cin  │ │  │  cascode, demodulating  │  │
        ia_input               vgn  │ │  │  and mirror choppers,   │  │
        Ctest tee ─ step drive ─────┤ │  │  Miller stage, nulling  │  │
        pseudo-resistors to VCF, ───┤ │  │  device and replica     │  │
        settle to VCI (ia_feedback) │ │  └─────────────────────────┘  │
                                    └─┴── Cfb ── feedback chopper ────┴── VREF
 IREF ── ia_bias ── bias lines, VCI, VPR, VCF (vg common-mode loop)
                                         CLK, EN, TM ── ia_ctrl ── ia_clock ── phases
```

## Results

The table gives the worst figure of each row over its corners, from one run of `.ci/run` (`make test`, which calls `signoff run` on `signoff/ia_ota.toml` and `signoff/intcia.toml`) on a clean clone of commit 7b26958 with an empty HOME, on 8 cores. It took 41.6 min of wall time and 188 min of CPU. A second run on a clean clone of commit b45d78a, after the clean-up of the model bench, the logic testbench and the layout picture script, printed the same figure for every row in 38.0 min of wall time and 170 min of CPU. The datasheet (`doc/datasheet.md`) gives every corner.

| Row | Limit | Worst | Corners run | Source | Status |
|---|---|---|---|---|---|
| Gain at 100 Hz, choppers running | 39.6 to 40.4 dB | 39.954 dB at cold (39.974 at tt) | tt, slow, fast, cold | extracted OTA, other blocks schematic | met |
| Gain at 10 Hz, choppers running | 39.6 to 40.4 dB | 39.922 dB | tt | extracted OTA, other blocks schematic | met |
| Gain at 150 Hz, choppers running | 39.6 to 40.4 dB | 39.978 dB | tt | extracted OTA, other blocks schematic | met |
| Phase margin, choppers held, 2 pF | at least 55 deg | 90.6 deg at fast | tt, slow, fast, cold | extracted OTA, other blocks schematic | met |
| -3 dB bandwidth, choppers held | at least 2 kHz at slow, extracted | 4.55 kHz | slow | extracted OTA, other blocks schematic | met |
| Residual input offset, 20 mismatch samples, untrimmed | at most 25 uV | 12.9 uV at slow (12.1 at tt) | tt, slow | extracted OTA, other blocks schematic | met |
| Same bench without mismatch (stretch row) | at most 25 uV | 1.33 uV at tt, 0.63 at slow | tt, slow | extracted OTA, other blocks schematic | met |
| Input noise at 4 kHz, choppers held | at most 100 nV/rtHz | 73.0 nV/rtHz at slow (66.0 at tt) | tt, slow, fast, cold | extracted OTA, estimate from `.noise` | met |
| Test step against normal-mode gain | at most 2 % | 0.44 % at fast | tt, slow, fast, cold | extracted OTA, other blocks schematic | met |
| Supply current | at most 9 uA | 4.22 uA | tt | extracted OTA, other blocks schematic | met |
| Start-up from EN to within 10 mV | at most 10 ms | 3.0 ms | tt, slow, fast, cold | extracted OTA, other blocks schematic | met |
| Model against transistors at 100 Hz | at most 0.2 dB | 0.014 dB at cold | tt, slow, fast, cold | model and extracted OTA | met |
| Lowest model gain, 10 to 150 Hz | at least 39.6 dB | 39.917 dB at cold | tt, slow, fast, cold | model | met |
| Highest model gain, 10 to 150 Hz | at most 40.4 dB | 39.984 dB at fast | tt, slow, fast, cold | model | met |
| Model input noise, 0.5 to 150 Hz, electrodes included (stretch row) | at most 1.0 uVrms | 1.046 uVrms at slow (0.944 at tt) | tt, slow, fast, cold | model, estimate from `.noise` | missed at slow |
| Logic testbench failures | 0 | 0 | tt | RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | tt | RTL in Icarus | met |
| Setup slack, slow library, 5 % derate | at least 0 ns | 224999.1 ns | tt | routed logic | met |
| Hold slack, fast library, 5 % derate | at least 0 ns | 0.083 ns | tt | routed logic | met |
| Routing and antenna violations | 0 | 0 | tt | routed logic | met |
| OTA unity-gain frequency into Cc (ia_ota alone) | at least 0.3 MHz | 0.41 MHz at slow | tt, slow, fast, cold | extracted | met |

ia_ota is drawn by `layout/ia_ota.py` and passes the kit's DRC with zero errors and LVS with a match, and its capacitance extraction is simulated in every bench. The other blocks (bias, clock, input network, feedback network) are transistor-level schematics with estimated wire loads and the junction areas that the kit computes. The model rows come from `model/intcia.py` with its parameters from block runs at the same corner, with the extracted OTA. Noise is an estimate from `.noise` with the choppers held, because ngspice has no periodic noise analysis. The four planted faults are caught: the Miller capacitor drawn at half its area fails LVS, a bias diode drawn ten times too wide fails the bandwidth row (334.5 Hz at slow), ten Cin units left out of one side fail the model's band row (39.475 dB at cold), and a release count that a TM change no longer restarts fails the logic testbench (772 failures).

The last line of `signoff run` was `SIGNOFF PASS ia_ota: 6 passed; not applicable: lef, rebuilt, goals` for the drawn core and `SIGNOFF PASS intcia: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` for the whole circuit. Only a run whose last line reads SIGNOFF PASS is signed off. The stretch row of model noise is printed as missed and gates nothing.

The items that the sign-off rows do not hold stand in `signoff/pending`, which `make test` prints at its end, with their figures: the offset budget of the output swing (C1), with which the ten-second ECG record at fast exceeds the swing budget, the vg difference (R5), the long start-up with mismatch at slow (R6), the comp node in the first microsecond of the co-simulation (R2), the supply current with EN low at fast process and 70 C (83.4 nA against 50), the stretch noise row, and CI's time (R14, 41.6 min against the 30 aimed at). The review runs that are kept out of CI, and what they found, are in `doc/design_review.rst`.

The rows on the first stage's DC state, the crossing of fast process, 1.08 V and 70 C, and the power-down state were added after that run, and their figures below come from single-bench runs (`signoff sim`) with the extracted core, not from a sign-off run.

| Row | Limit | tt | slow | fast | cold | fast, 1.08 V, 70 C |
|---|---|---|---|---|---|---|
| Smallest saturation margin of the first stage | at least 50 mV | 52.4 | 51.8 | 54.3 | 51.0 | 52.8 |
| Phase margin, choppers held | at least 55 deg | 91.9 | 94.2 | 91.5 | 96.7 | 91.9 |
| Input noise at 4 kHz, choppers held | at most 100 nV/rtHz | 63.2 | 68.8 | 66.8 | 59.5 | 79.9 |
| Supply current with EN low | at most 50 nA | 3.1 | 3.4 | 8.5 | -0.3 | 83.4 at 1.32 V and 70 C (missed) |

## Quick start

You need the tools below on the PATH and the IHP SG13G2 kit under `PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at its corners and judges each row of the specification |
| ngspice 45 with XSPICE and OSDI | circuit simulation |
| Icarus Verilog (`iverilog`, `vvp`) | the control logic, co-simulated inside ngspice through `d_cosim` |
| Python 3 with `venv` | waveform measurements, the model, plots, the layout script and their tests, with the packages of `requirements.txt` (neurokit2 for the synthetic ECG) |
| KLayout's Python module in `PYTHON_EXE` | the kit's PCells for the drawn core, and the project's own rule script |
| KLayout, Magic and netgen | DRC, LVS and extraction of the drawn core, run by `signoff` |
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

| Target | Action |
|---|---|
| `make build` | compiles `rtl/ia_ctrl.sv` into `build/ia_ctrl.vvp` for the co-simulation |
| `make gds` | draws the OTA core into `build/gds/ia_ota.gds` (`layout/ia_ota.py`) |
| `make rules` | measures the latch-up reach of substrate ties and the wide-line spacing in the drawn core (`layout/check_rules.py`) |
| `make png` | the layout picture `doc/plots/ia_ota_layout.png` |
| `make typical` | every bench of `signoff/intcia.toml` at tt |
| `make sim BENCH=gain CORNER=slow` | one bench at one corner |
| `make test` | unit tests, the rule script, then `signoff run` on each configuration |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, slow and cold (`sizing/gmid.py`) |
| `make plots` | the datasheet plots in `doc/plots/`, from the last sign-off run |
| `make review` | the design-review runs that are kept out of CI (`review/`), one target each (`review-walk`, `review-hold`, `review-soa`, `review-startup`, `review-crossings`, `review-vg`, `review-r18`, `review-devices`, `review-holdstep`, `review-gap`, `review-rejection`, `review-ripple`) |
| `make logic` | the logic testbench and reset test in Icarus (`benches/logic.py`) |
| `make flow` | the stock OpenROAD flow of ia_ctrl with its routed slack and violations (`flow/flow.py`) |
| `make flow-png` | the picture of the routed logic, `doc/plots/ia_ctrl_layout.png` |
| `make model CORNER=slow` | the model bench at one corner: block runs, the model, and the 100 Hz chopping transient it is compared with |
| `make ecg` | ten-second ECG records on the model at every corner, with the worst offset of the mismatch run (`model/ecg.py`) |
| `make review-rejection` | CMRR at 50 Hz, PSRR at 100 Hz and the input impedance at tt, for the datasheet |
| `make review-ripple` | the OTA offset over the mismatch run, then 100 ms of steady ripple at cold with the worst one |
| `make held-nodeset` | rewrites the nodeset of the held testbenches from schematic operating points (`benches/held_nodeset.py`) |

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

The times hold for the clock of `benches/environment.inc`, whose rising edges fall at 20 us plus whole periods of 250 us. The first two rising edges after EN release the reset, so SETTLE after EN ends on the ninth. After a change of TM the sequence starts on the second rising edge after the edge that samples the new TM.

In chop-stopped mode the output leaves VREF with the pseudo-resistor time constant (at fast process, 70 C and 1.08 V it reached the rail about 60 ms after the release in `make review-hold`), so read the raw offset within a millisecond of the release.

## Ripple-reduction loop

The offset of the input pair leaves the demodulating chopper of ia_ota as a 4 kHz ripple at OUT. ia_rrl senses that ripple and returns a correcting current into the folding nodes of ia_ota, ahead of its demodulating chopper, so that the correction is modulated with the offset it cancels. Two sense capacitors of 28 fF hang from OUT. Over its own phase each one passes the change of OUT into a hold capacitor of 2.05 pF, and over the other phase it returns to VREF. A triangle of peak A therefore leaves 4 A between the two hold nodes, while the baseband signal reaches both alike. The hold nodes drive gm3, a PMOS pair in weak inversion on two units of the tail mirror (200 nA), whose drains feed FOLDP and FOLDN. Two sinks on the folding-sink gate take the same 200 nA back out of the folding nodes, so that the diode level of ia_ota does not move. The sense phases break before they make at every PI edge, and the loop closes near 300 Hz.

| Port | Function |
|---|---|
| OUT, VREF | the amplifier output that is sensed, and the level that the sense capacitors return to |
| PI, PIB | the current-chopper phases of ia_ota |
| PARK | high holds the loop (the sense switches open), as during SETTLE and PARK |
| HOLD | high holds the loop and sends gm3's current to VSS with both returns open, so that a chop-stopped reading shows the raw offset |
| ACQUIRE | high adds a second pair of sense capacitors, which doubles the loop's speed |
| EN | low resets both hold nodes to VREF (zero correction); the bias lines then carry no current |
| VBP, VBN | the tail-mirror and folding-sink gates of ia_bias |
| FOLDP, FOLDN | the folding nodes of ia_ota (its ports fold_p and fold_n) |

In `cells/intcia.sp` the HOLD pin takes the logic's hold output HOLDD and ACQUIRE is tied to VSS until the logic brings out its buffered HOLD and ACQUIRE lines.

The `ripple` bench runs the whole circuit from EN rising in normal mode with the electrodes at rest and the worst equivalent offset of the corner in series with the OTA input (0.77 mV at tt, 0.60 at slow, 1.14 at fast and 0.82 at cold, from `make review-vg`). It prints the largest distance of OUT from its period mean between 8 and 12 ms after a 1 us sliding average (`ripple_mv`), the same without the average (`ripple_raw_mv`, which holds the glitches of the chopper edges), the settling time of the ripple envelope and the closed-loop speed (`loop_hz`).

| Corner | Offset (mV) | ripple_mv | ripple_raw_mv | loop_hz | settle_ms from EN | Overshoot of the triangle (mV) |
|---|---|---|---|---|---|---|
| tt | 0.77 | 4.70 | 15.97 | 292 | 5.22 | 0 |
| slow | 0.60 | 2.44 | 8.37 | 293 | 4.47 | 1.50 |
| fast | 1.14 | 3.35 | 17.47 | 302 | 4.97 | 0 |
| cold | 0.82 | 3.20 | 11.67 | 290 | 5.22 | 0 |

These figures come from `signoff sim` runs of the bench with the extracted OTA core and the other blocks as schematics (`build/rrl-ripple-cf` and `build/rrl-ripple-ts`). At slow the triangle passes zero once, peaks at 1.5 mV of the other sign and then relaxes over several milliseconds as the vg correction of the release drains, which is no ringing of the loop. In a copy of the bench run to 30 ms at fast (`build/rrl-fast30`), the averaged peak reads 3.98 mV between 26 and 30 ms, so the bench's window reads 0.6 mV low there. In a copy with ACQUIRE tied high (`build/rrl-acquire`), the loop reads 595 Hz at tt. With the sense chopper's phases swapped (`tests/faults/rrl_sense_swapped.patch`) the ripple grows to 553 mV at cold and 677 mV at fast. gm3 raises the noise at 4 kHz from 65.97 to 67.35 nV/rtHz at tt and from 72.97 to 74.61 at slow, 4.2 and 4.5 % in power (noise bench with and without ia_rrl, `build/rrl-noise2` and `build/rrl-noise`).

## Design files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block (`ia_bias`, `ia_clock`, `ia_input`, `ia_feedback`, `ia_ota`, `ia_rrl`) and the top level `intcia` |
| `layout/` | the gdstk script that draws ia_ota from the kit's PCells, the PCell helper, the layout picture and the rule script |
| `rtl/ia_ctrl.sv` | the control logic |
| `rtl/bench/` | the logic testbench, its reference model and the reset test |
| `flow/` | the stock OpenROAD flow of the logic: settings, constraints, the flow script and its report script |
| `model/` | the Python model (`intcia.py`), its parameter runs and bench (`extract.py`, `bench.py`, `decks/`), the ECG records (`ecg.py`) and the model guide |
| `benches/` | one ngspice testbench per row, the shared bench environment, and `measure.py` for the transient figures |
| `signoff/` | the locked limits, the sign-off configuration of the whole circuit, the configuration of the drawn core (`ia_ota.toml`) and the pending list |
| `tests/` | unit tests of the measurements, the model, the logic and flow scripts and the ECG records, and the planted faults in `tests/faults/` |
| `sizing/gmid.py` | the gm/ID sweeps behind the device sizes |
| `review/` | the design-review runs |
| `doc/` | the design review, the datasheet, its plots and the notes on design failures |

## Simulation time

Each chopping transient starts from EN rising and costs about 12 to 17 s of CPU per simulated millisecond. Every CLK edge takes about 425 time points: some 120 at the trip of the clock input, 150 at the end of the non-overlap gap, and 115 at the 1 us step limit until the next edge. Nearly all of that time goes into evaluating the PSP transistor models, and the co-simulated logic and the matrix solver cost little. Looser step settings cut the cost by up to three times at tt, but every one of them stopped at slow, so the benches keep 1 us steps (see the failure note on chopping transients with looser step settings).

The tone gains are fitted over whole periods of every tone, which made the gain, band and teststep benches longer. The CPU times below are those of the ngspice process of one `signoff sim` run at a time on this 8-core machine, while runs of other work trees shared it, for example:

```
time signoff sim signoff/intcia.toml gain --corner tt --out build/speed-runs/after-gain-tt
```

| Bench | Simulated time, before and now | CPU time before | CPU time now | Runs in CI |
|---|---|---|---|---|
| gain | 5.8 ms, 12.8 ms | 76 s at tt | 203 s at tt, 214 s at slow | 4 corners |
| band | 22.8 ms, 102.8 ms | 327 s at tt | 1283 s (22 min of wall time) at tt | tt |
| teststep | 17.9 ms, 29.6 ms | 262 s at tt | 462 s at tt | 4 corners |
| offset | 3.8 ms | 55 s a sample | unchanged | 20 samples at tt and 20 at slow |
| supply | 3.8 ms | 54 s | unchanged | tt |
| startup | 8 ms | 112 s | unchanged | 4 corners |
| loop, bandwidth, noise | AC and `.noise` | 7 s each | unchanged | 4 corners (bandwidth at slow) |

The gain times at tt (76 s and 203 s) are the analysis times that `.options acct` printed in copies of the gain bench of 4a6a9d9, the second already 12.8 ms long, and the other before times come from the sign-off run of that commit on two cores. The make targets run as many benches at once as the machine has cores (`CORES` defaults to `nproc`).

With the drawn core in every bench (123 extracted transistors in place of 66) and the common-mode loop at vg, each run costs more. In the `.ci/run` of the Results, the wall time of each run at tt, from its deck to its last file, was 231 s for gain, 1937 s for band, 598 s for teststep, 82 s for supply, 165 s for startup, 2 s for loop, 256 s for the model bench (its chopping transient included, 287 s at cold) and 114 s for the flow. The band run is the longest, and the three planted faults of the whole circuit rerun their rows after the clean runs (490 s, most of it the model bench at four corners), so `.ci/run` takes 38 to 42 min on 8 cores, above the 30 min aimed at.

## Simulation settings

The sign-off configuration sets `method=gear reltol=1e-4 gmin=1e-15` and no node shunt, since every node of the IP but the hold nodes of ia_rrl has a DC path: vg through the pseudo-resistors to VCF, and the OTA through its own power-down switches while EN is low. The hold nodes are capacitors that only the sense switches and the reset reach, so the held benches keep the reset of ia_rrl closed (its EN pin low with the bias running), which holds gm3 at zero correction with its noise at the folding nodes. With the default gmin of 1e-12 S the held benches found no operating point at cold. The chopping benches limit the time step to 1 us. The held-chopper benches (loop, bandwidth and noise) set the operating point with a bench servo of gain 1 through 1e20 H, which acts only far below 1 mHz and holds OUT at VREF, and start Newton from `benches/held_nodeset.inc`, written from schematic operating points at slow and fast. The band bench takes 20 to 30 minutes, so `patience = 2` doubles every time-out. The notes under `doc/failures/` give the reasons.
