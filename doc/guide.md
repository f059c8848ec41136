# User guide

Intcia is built and checked through make, which calls `signoff` for every simulation and judgement. The README gives the two commands that you need first, and the targets below run each part on its own.

## Make targets

| Target | Action |
|---|---|
| `make build` | compiles `rtl/ia_ctrl.sv` into `build/ia_ctrl.vvp` for the co-simulation |
| `make gds` | draws the OTA core and the ripple-reduction loop into `build/gds/ia_ota.gds` and `build/gds/ia_rrl.gds` (`layout/ia_ota.py`, `layout/ia_rrl.py`) |
| `make rules` | measures the latch-up reach of substrate ties and the wide-line spacing in both drawn blocks (`layout/check_rules.py`) |
| `make png` | the layout pictures `doc/plots/ia_ota_layout.png` and `doc/plots/ia_rrl_layout.png` |
| `make typical` | every bench of `signoff/intcia.toml` at tt, each as its own run in `build/typical`, with a line as each starts and ends |
| `make sim BENCH=gain CORNER=slow` | one bench at one corner |
| `make test` | unit tests, the rule script, then `signoff run` on each configuration |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, slow and cold (`sizing/gmid.py`) |
| `make plots` | the datasheet plots in `doc/plots/`, from the last sign-off run |
| `make review` | the design-review runs that are kept out of CI (`review/`), one target each (`review-steady`, `review-walk`, `review-hold`, `review-soa`, `review-startup`, `review-crossings`, `review-vg`, `review-r18`, `review-devices`, `review-holdstep`, `review-gap`, `review-rejection`, `review-ripple`) |
| `make logic` | the logic testbench and reset test in Icarus (`benches/logic.py`) |
| `make flow` | the stock OpenROAD flow of ia_ctrl with its routed slack and violations (`flow/flow.py`) |
| `make flow-png` | the picture of the routed logic, `doc/plots/ia_ctrl_layout.png` |
| `make model CORNER=slow` | the model bench at one corner: block runs, the model, and the 100 Hz chopping transient it is compared with |
| `make ecg` | ten-second ECG records on the model at every corner, with the worst offset of the mismatch run (`model/ecg.py`) |
| `make review-rejection` | CMRR at 50 Hz, PSRR at 100 Hz and the input impedance at tt, for the datasheet |
| `make review-ripple` | the OTA offset over the mismatch run, then 100 ms of steady ripple at cold with the worst one |
| `make review-steady` | replays the three worst offset samples of tt and slow from the last sign-off run to 45 ms, and prints the offset in the sign-off window and from 42 ms (`review/steady.py`) |
| `make held-nodeset` | rewrites the nodeset of the held testbenches from schematic operating points (`benches/held_nodeset.py`) |

## Ripple-reduction loop

The offset of the input pair leaves the demodulating chopper of ia_ota as a 4 kHz ripple at OUT. ia_rrl senses that ripple and returns a correcting current into the folding nodes of ia_ota, ahead of its demodulating chopper, so that the correction is modulated with the offset it cancels. Two sense capacitors of 28 fF hang from OUT. Over its own phase each one passes the change of OUT into a hold capacitor of 2.05 pF, and over the other phase it returns to VREF. A triangle of peak A therefore leaves 4 A between the two hold nodes, while the baseband signal reaches both alike. Both hold nodes are copied together onto a second pair of capacitors (0.49 pF) once a period, while PI and PIB overlap after the crossed phase, when each hold node has run exactly one phase since the last copy and neither moves, so that gm3 sees no step at the chopping rate (see the failure notes on the hold step and on the offset from the hold nodes' common-mode level). A NOR latch set by the two sense phases remembers which ran last and gates the transfer. Copied at both overlaps, the hold nodes' shares of their common-mode level reached the copies alternately and read as offset, up to 0.5 uV for each mV of that level at slow. The copies drive gm3, a PMOS pair in weak inversion on two units of the tail mirror (200 nA), whose drains feed FOLDP and FOLDN. Two sinks on the folding-sink gate take the same 200 nA back out of the folding nodes, so that the diode level of ia_ota does not move. The sense phases break before they make at every PI edge. The loop closes near 300 Hz, and near 600 to 800 Hz while ACQUIRE is high.

| Port | Function |
|---|---|
| OUT, VREF | the amplifier output that is sensed, and the level that the sense capacitors return to |
| PI, PIB | the current-chopper phases of ia_ota |
| PARK | high holds the loop (the sense switches open), as during SETTLE and PARK |
| HOLD | high holds the loop and sends gm3's current to VSS with both returns open, so that a chop-stopped reading shows the raw offset |
| ACQUIRE | high adds a second pair of sense capacitors, which doubles the loop's speed |
| EN | low resets the hold and sense nodes to VREF (zero correction); the bias lines then carry no current |
| VBP, VBN | the tail-mirror and folding-sink gates of ia_bias |
| FOLDP, FOLDN | the folding nodes of ia_ota (its ports fold_p and fold_n) |

The `ripple` bench runs the whole circuit from EN rising in normal mode with the electrodes at rest and the worst equivalent offset of the corner in series with the OTA input (0.77 mV at tt, 0.60 at slow, 1.14 at fast and 0.82 at cold, from `make review-vg` on the circuit before the first-stage repair). It prints the largest distance of OUT from its period mean between 8.75 and 14 ms after a 1 us sliding average (`ripple_mv`), the same without the average (`ripple_raw_mv`, which holds the glitches of about 12 mV and some tens of nanoseconds that every chopper edge leaves at OUT with or without the loop), the settling time of the ripple envelope and the closed-loop speed of the first decay (`loop_hz`, measured while ACQUIRE is high).

| Corner | Offset (mV) | ripple_mv | ripple_raw_mv | loop_hz | settle_ms from EN | Overshoot of the triangle (mV) |
|---|---|---|---|---|---|---|
| tt | 0.77 | 5.51 | 15.60 | 804 | 3.72 | 0 |
| slow | 0.60 | 4.98 | 12.76 | 684 | 5.72 | 3.03 |
| fast | 1.14 | 2.95 | 15.66 | 811 | 3.72 | 0 |
| cold | 0.82 | 4.42 | 12.17 | | 3.47 | 0 |

These figures come from `signoff sim` runs of the bench with the extracted OTA core and the other blocks as schematics (`build/me/rrl2` at tt, fast and cold, `build/me/rrl2-slow`). The decay at cold was too short to fit between 70 % and 10 % of its excess, so no loop_hz is printed there. At slow the triangle passes zero once and then relaxes as the vg correction of the release drains, which is no ringing of the loop. Before the hold copies were added, the loop read 290 to 302 Hz with ACQUIRE tied low and 595 Hz with it tied high at tt (`build/rrl-ripple-cf`, `build/rrl-ripple-ts`, `build/rrl-acquire` of the loop's first cut). With the sense chopper's phases swapped (`tests/faults/rrl_sense_swapped.patch`) the ripple of that first cut grew to 553 mV at cold and 677 mV at fast. gm3 raised the noise at 4 kHz from 65.97 to 67.35 nV/rtHz at tt and from 72.97 to 74.61 at slow, 4.2 and 4.5 % in power (noise bench with and without ia_rrl, `build/rrl-noise2` and `build/rrl-noise`, first cut).

### Layout

The loop is drawn by `layout/ia_rrl.py` in the same rows, routing channels and Metal3 bus as the OTA core, from `layout/rows.py`. The logic gates take two rows, the sense and acquisition switches two more, then the transfer switches and the reset, the gm3 pair with its tail, the steering switches and the two returns. The eight MIM capacitors are placed in one column to the right, each pair one above the other. The NMOS switches whose bodies sit on a sense, acquisition or VREF node are placed in isolated p-wells on nBuLay inside an NWell ring tied to VDD. Every hold, copy, sense and folding track runs between VSS guards, both tracks of a pair have the same span, and the columns of the hold, copy and drain nodes lie between quiet columns that run the whole height of the bus.

`signoff run signoff/ia_rrl.toml` checks DRC, LVS and extraction, and holds the DC currents into FOLDP and FOLDN at zero correction within 2 nA of each other (the `rrl_fold` bench). The extraction gives each hold node 69 to 83 fF of wiring and each sense node 51 to 55 fF, and no phase line or OUT reaches a hold or copy node with more than 0.3 fF. With the drawn loop in the whole circuit the ripple bench reads 5.50 mV at fast (loop_hz 844, settle_ms 9.22), against 2.95 mV with the schematic and its estimated wire loads.

## Design files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block (`ia_bias`, `ia_clock`, `ia_input`, `ia_feedback`, `ia_ota`, `ia_rrl`) and the top level `intcia` |
| `layout/` | the gdstk scripts that draw ia_ota and ia_rrl from the kit's PCells, the rows, channels and bus that they share (`rows.py`), the PCell helper, the layout picture and the rule script |
| `rtl/ia_ctrl.sv` | the control logic |
| `rtl/bench/` | the logic testbench, its reference model and the reset test |
| `flow/` | the stock OpenROAD flow of the logic: settings, constraints, the flow script and its report script |
| `model/` | the Python model (`intcia.py`), its parameter runs and bench (`extract.py`, `bench.py`, `decks/`), the ECG records (`ecg.py`) and the model guide |
| `benches/` | one ngspice testbench per row, the shared bench environment, `measure.py` for the transient figures, and `teststep.py`, which runs the normal-mode and test-step transients of the test-step row side by side |
| `signoff/` | the locked limits, the sign-off configuration of the whole circuit, the configurations of the drawn blocks (`ia_ota.toml`, `ia_rrl.toml`) and the pending list |
| `tests/` | unit tests of the measurements, the model, the logic and flow scripts and the ECG records, and the planted faults in `tests/faults/` |
| `sizing/gmid.py` | the gm/ID sweeps behind the device sizes |
| `review/` | the design-review testbenches, their configuration (`intcia_review.toml`) and scripts |
| `doc/` | the design review, the datasheet, its plots and the notes on design failures |


## Simulation time

Each chopping transient starts from EN rising and costs about 12 to 17 s of CPU per simulated millisecond. Every CLK edge takes about 425 time points: some 120 at the trip of the clock input, 150 at the end of the non-overlap gap, and 115 at the 1 us step limit until the next edge. Nearly all of that time goes into evaluating the PSP transistor models, and the co-simulated logic and the matrix solver cost little. Looser step settings cut the cost by up to three times at tt, but every one of them stopped at slow, so the benches keep 1 us steps (see the failure note on chopping transients with looser step settings).

Every chopping window opens at 8.75 ms, after ACQUIRE, and each tone is fitted over whole periods, so the chopping benches are long. The table gives the wall time of each run in the `.ci/run` of commit 0f72c84 on a clean clone of this 8-core machine, with every core busy (from each run's first file to its last). That day a chopping transient took about 53 s of wall time per simulated millisecond with eight runs at once (the band run: 97 min for 108.8 ms), against 33 to 41 s in the `spec` group of commit e46720c on the same kind of machine.

| Bench | Simulated time | Wall time of one run | Runs in CI |
|---|---|---|---|
| gain | 18.8 ms | 16 to 17 min | 4 corners |
| band | 108.8 ms | 97 min | tt |
| teststep | 18.8 ms in normal mode and 22.5 ms in test-step mode, side by side | 19 to 24 min | 4 corners, and fast at 70 C with 1.08 and 1.32 V |
| startup | 18.8 ms | 17 to 20 min | 4 corners |
| offset | 9.8 ms | 7 to 9 min a sample | 20 samples at tt and 20 at slow, and the nominal run at both |
| supply | 9.8 ms | 11 min | tt |
| ripple | 14 ms | 12 min | cold and fast |
| model | 18.8 ms, and its parameter decks | 16 to 18 min | 4 corners |
| loop, bandwidth, noise, devices | AC, `.noise` and operating points | seconds | 4 corners and the crossing |
| powerdown | 0.77 ms | under 1 min | 4 corners and fast at 70 C |
| flow | the stock OpenROAD flow | 2 min | once |

signoff starts the runs in the order of the rows, those of the limits file first, so the test-step runs at the crossing of fast process and 70 C start near the end of the `spec` group. The test-step bench therefore runs its normal-mode and test-step transients side by side (`benches/teststep.py`), and takes two cores while it runs. The planted Cin fault is aimed at the held gain row, which needs no chopping transient, so the planted faults rerun only the ripple bench at two corners among the chopping benches. In the `.ci/run` of commit 0f72c84 the `spec` group took 6288 s and the whole run 119.6 minutes (its planted faults 759 s), with each transient about 1.4 times slower than in the `spec` group of commit e46720c, against the 60 minutes aimed at, so `transient_speed` stays in `signoff/pending`. The make targets run as many benches at once as the machine has cores (`CORES` defaults to `nproc`).

## Simulation settings

The sign-off configuration sets `method=gear reltol=1e-4 gmin=1e-15` and no node shunt, since every node of the IP has a DC path: vg through the pseudo-resistors to VCF, the OTA through its own power-down switches while EN is low, and the hold and sense nodes of ia_rrl through its reset switches while its EN is low, with the copies joined to the hold nodes while EN is low. The sources of the NMOS cascodes of ia_ota are the exception, because EN low opens the demodulating chopper, and they settle through leakage at 0.13 to 0.20 V. The held benches carry ia_rrl at zero correction, with its EN tied low and its HOLD low, so that gm3 and its returns load the folding nodes and add their noise there. The whole-circuit benches simulate the schematic of ia_rrl, while its drawn netlist signs off on its own. In single runs with the drawn loop in the whole circuit, the held benches met their rows at the four corners and the ripple bench read 6.25 mV at cold and 5.65 mV at fast (scratch configuration `build/scratch/x.toml` on commit 3cf526a, whose loop still had resets on its copies), against 4.42 and 2.94 mV with the schematic. With the default gmin of 1e-12 S the held benches found no operating point at cold. The chopping benches limit the time step to 1 us. The held-chopper benches (loop, bandwidth and noise) set the operating point with a bench servo of gain 1 through 1e20 H, which acts only far below 1 mHz and holds OUT at VREF, and start Newton from `benches/held_nodeset.inc`, written from schematic operating points at slow and fast. The band bench simulates 108.8 ms and took 75 minutes of wall time at about 90 % of one core while other runs shared the machine (`build/me/band`, 39.917 dB at 10 Hz and 39.974 dB at 150 Hz), so it has a time-out of 60 minutes and `patience = 2` doubles every time-out. The notes under `doc/failures/` give the reasons.
