Design review
=============

The architecture was reviewed before the first circuit was written, by reading it against the requirements and working each case from the plan and the kit's model files. A second reading of the architecture and the specification added cases C1 and C2. The first whole circuit was then run with one change at a time in scratch copies, which gave findings R10 to R19. Long runs of the signed-off circuit, its netlists, extracted core and records, and operating points at the crossings of the specification's ranges gave R20 to R27, and a reading of the plan for the ripple-reduction loop and the DC servo gave R28 to R33. Each finding below names the run or test that covers it. "Not yet run" means that the run does not exist yet, and the finding is listed in ``signoff/pending``. The review runs are make targets outside CI (``make review`` runs them all). Figures come from schematic runs of the leaf blocks with the extracted OTA core unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the choppers held, a bootstrapped switch gate has no defined level, and at cold (ss, 1.08 V, 0 C) its on-resistance reaches megaohms.
     - serious
     - Electrode-level switches are static transmission gates with the body tied to the electrode-side terminal, gates driven rail to rail in every mode, sized for at most 20 kohm at cold.
     - The electrode-level switches print their on-resistance in ``make review-devices`` (``review/held_devices.sp``, schematic, held operating point): the input chopper reads 2.1 kohm at tt and 10.2 kohm at cold, and the feedback chopper 2.7 kohm and 13.4 kohm. The sign-off held benches print every held phase level. ``make review-hold`` runs 100 ms in chop-stopped mode from EN at fast process, 70 C and 1.08 V. The feedback path holds and vg stays 9.2 mV below VCI, but the held output leaves VREF with the pseudo-resistor time constant (-35 mV at 5 ms, -86 mV at 10 ms, and the rail, -534 mV, from 60 ms on). A chop-stopped reading must therefore be taken within about a millisecond of the release, as the holdstep runs do.
   * - R2
     - A bootstrapped gate exceeds the 1.6 V terminal limit of the kit at fast.
     - serious
     - No node of the IP rises above VDD.
     - ``make review-soa`` runs normal and then test-step mode to 8 ms at fast with the kit's SWSOA switch set, and reads the extremes of 23 capacitively coupled and internal nodes from the waveforms. After the first 5 us every node stays between -0.05 V and 1.39 V (casc_d, 72 mV above VDD), so no terminal pair reaches 1.6 V. In the first microsecond the comp node of the OTA reaches 1.89 V, because the logic's reset outputs reach the circuit only at the first time point, and PARK then pulls OUT from 0.03 V to VREF, which kicks comp through Cc. The kit's warnings (6,689 lines) are also printed for Newton iterates that are never accepted, so their count is not a figure. Open in ``signoff/pending`` until the bridges start at the logic's reset levels.
   * - R3
     - A bench servo through 1e12 H resonates with Cfb near 16 Hz and corrupts the held gain and the loop gain.
     - serious
     - The servo inductor is 1e20 H. Bandwidth is taken against the gain at 100 Hz, and phase margin at the last unity crossing. The servo gain is 1 around the level of vgp, not 1000, because no operating point was found with 1000 (``doc/failures/held-servo-operating-point.md``).
     - Every held bench prints its closed-loop gain at 10 Hz, 100 Hz and 1 kHz, and the loop bench prints its number of unity crossings. In the sign-off run of the README the 10 Hz and 100 Hz figures agree within 0.004 dB at every corner (39.754 and 39.752 dB at tt), and the loop has one crossing at every corner. The 1 kHz figure is 0.1 to 0.2 dB lower because of the closed-loop pole near 5 kHz, not because of the servo.
   * - R4
     - The steady chopper ripple is gm1 Vos/(4 fchop Cc), twice the first estimate, and can clip the output with ECG present.
     - serious
     - The swing budget takes the larger ripple, and the equivalent OTA offset must stay under 0.5 mV for the worst seed at cold.
     - ``make review-ripple`` runs ia_ota with its bias block over 20 samples at cold and slow (worst held input offset 0.42 mV at cold and 0.46 mV at slow, extracted core), then the whole circuit for 100 ms at cold, past five pseudo-resistor time constants, with 0.42 mV of each sign in series with the OTA input (``review/ripple_long.sp``). The ripple grows from about 20 mV peak to peak in the first milliseconds to 150 to 170 mV, about 85 mV peak, where the model gives 105 mV (251 mV per mV at cold). ``make ecg`` runs the model's ten-second records with the worst equivalent offset of each corner (vg difference included, C1) and the ripple-reduction loop running (run ``build/ecg``, model with parameters from block runs on the schematic with the extracted OTA core). With offsets of 0.825, 0.677, 0.897 and 0.819 mV the ripple peak is 2.23, 1.82, 2.42 and 2.23 mV at tt, slow, fast and cold, and with 1 mV R waves the margin to the 0.4 V swing budget is 298.6, 299.2, 298.4 and 298.8 mV (datasheet, ECG records). Without the loop the same records give 208, 133, 281 and 201 mV of ripple and leave 19.7 mV at fast. The ripple bench with the loop reads 4.42 mV at cold and 2.95 mV at fast with the offsets of the earlier mismatch run (0.82 and 1.14 mV), so at cold the transistors give about twice the model's ripple per mV. The swing budget holds with the loop, and the 0.5 mV offset figure stays open under C1.
   * - R5
     - Leakage at vg was budgeted as common mode only, but pseudo-resistor mismatch turns it into a vg difference that acts as offset.
     - serious
     - A vg difference under 0.1 mV for the worst seed at 70 C and a common shift under 5 mV.
     - ``make review-vg`` (``review/vg_match.sp``, 20 samples, held operating point, each side free in turn) read the vg difference on the schematic with the OTA before its resizing: 0.35 mV worst at slow and 0.71 mV at cold, against 0.1 mV. On the final circuit with the extracted core most held operating points failed, so the deck runs with ``--schematic``. On the circuit with the VCP bias split, its three nodesets on HOLD, ACQUIRE and VCI lost six of the 160 operating points (two at tt, four at cold) and found one at tt with VCI at -0.54 V. The deck now starts from the held nodeset, and all 160 are found (run ``build/ecg/offsets``): the worst difference is 0.89 mV at tt, 0.75 mV at slow, 1.01 mV at fast and 0.87 mV at cold, with 17, 15, 19 and 17 of 20 samples over 0.1 mV. On the worst tt sample a replay with reltol=1e-6 moves the difference by 0.015 mV. The common shift on the final circuit is within 4.1 mV of VCI at every corner (``review/vg_level.sp``, chopping, nominal). Open in ``signoff/pending`` with C1.
   * - R6
     - SETTLE releases vg with charge left on Cfb from a railed output.
     - serious
     - During SETTLE the input is at VREF and both Cfb plates are at VREF, and chopping transients start from EN rising.
     - The startup bench prints settle_ms and the peak-to-peak ripple of each chopping period with a 2.5 mV, 100 Hz input at every corner, to 8 ms without mismatch, and settles in 3.0 ms at every corner in the sign-off run. ``make review-startup`` runs the same bench to 50 ms with two mismatch samples at slow and at cold. On the circuit before the loop both cold samples settled in 2.75 ms, but both slow samples left the 10 mV band until 44.75 ms, and the ripple of cold sample 1 grew from 45 mV to 266 mV peak to peak as vg lost its correcting charge (the state of R4 and C1). With the loop and the ACQUIRE state, and the steady gain fitted over one whole period of the tone (``doc/failures/startup-fit-window.md``), the four samples settle in 3.0, 2.75, 3.0 and 3.0 ms (``build/review/startup-long``).
   * - R7
     - A chop-stopped reading depends on the modes before it.
     - serious
     - SETTLE follows every TM change, and the step drive rests at equal levels outside test-step mode and during SETTLE.
     - Fixed with R19. ``make review-holdstep`` inserts 0.2 mV in series with the OTA input and enters 01 from EN and through 00, 11 and 01. The held step now reads -27.60 mV from EN and -27.58 mV through the sequence at tt, and -22.37 mV and -22.34 mV at slow (before the fix, -25.6 mV against -30.7 mV at tt).
   * - R8
     - The test-step drive and the feedback chopper switch at different times, which lowers the step gain by 1.6 % per microsecond of skew.
     - minor
     - The drive is formed in ia_input from the voltage-chopper phases gated by STEP.
     - ``make review-gap`` reruns the teststep bench at cold and slow on a copy of the cells with both gap capacitors doubled in area (``review/double-gap.patch``). On the circuit of commit e106ef3, with a schematic OTA, error_pct read 0.56 % at cold and 1.61 % at slow with the gap doubled, against 0.60 % and 1.73 % with the normal gap in the sign-off run of that commit, so it moved by less than 0.2 %. The run has not been repeated on the drawn core or with the ACQUIRE state.
   * - R9
     - The bandwidth row is set on the extracted core, but every bench ran on schematic blocks.
     - serious
     - The drawn core replaces the schematic in every bench that instantiates ia_ota.
     - Done. ia_ota is drawn (``layout/ia_ota.py``), and ``signoff/ia_ota.toml`` finds zero DRC errors and an LVS match. ``signoff/intcia.toml`` gives ia_ota its layout with capacitance extraction, so every bench simulates the extracted core. The bandwidth at slow is an extracted figure (README, Results), and the planted layout fault (Cc drawn at half its area) is caught by LVS.
   * - C1
     - The long-term ripple state, in which the pseudo-resistors have removed the correcting charge from vg, is never simulated, and nothing checks the 0.5 mV offset budget.
     - serious
     - A row on the worst-seed equivalent OTA offset, including the vg leakage difference, at cold and at 70 C, and one mismatched gain run from the long-term vg state.
     - Not met (listed as ``offset_budget``). ``make review-vg`` adds the held amplifier offset to the vg difference of each sample. On the schematic with the OTA before its resizing the worst total was 0.96 mV at cold and 0.65 mV at slow over 19 samples each, against 0.5 mV, with 4 and 3 samples over. On the final circuit, run on the schematic because the held operating points fail with the extracted core, the worst totals are 0.77 mV at tt, 0.60 mV at slow, 1.14 mV at fast and 0.82 mV at cold, with 5, 2, 8 and 7 of 20 samples over. The mismatched gain run from the long-term vg state is not yet run. ``doc/failures/vg-common-mode.md`` gives the figures and the next step, a gate-current source matched to the pair.
   * - C2
     - A single SETTLE signal both opens the vg switches and returns Cfb to OUT, so charge from a railed output can be trapped on vg.
     - serious
     - SETTLE opens the vg switches first. PARK holds both Cfb plates at VREF and SHORT holds the input for one more clock period, and only then is Cfb returned to OUT.
     - Already handled in ``rtl/ia_ctrl.sv``. The holdstep run prints the delay from SETTLE falling to PARK and SHORT falling, and enters 01 with the offset of each sign, so that OUT starts from each rail. At tt and slow SETTLE falls at 2.270 ms and PARK and SHORT 250 us later. With 0.2 mV of each sign the held output read -25.6 mV and +39.6 mV at tt, near the expected size and nowhere near a rail, so no charge is trapped on vg. The two readings differ in size because of the raw offset of the OTA with the choppers held, about +43 uV at tt.
   * - R10
     - The unchopped devices between the two choppers set the residual offset: stage1 sat 41 mV from the diode level, and the NMOS cascodes' Vgs mismatch gave 12.5 uV per mV, so 20 samples read up to 41.5 uV at tt and 50.3 uV at slow.
     - serious
     - The cascode branches run at 0.2 uA with NMOS cascodes of 192 um2 (16/12 um) and PMOS cascodes of 72 um2, and the output stage is sized so that stage1 sits within 5 mV of the diode level at every corner (``doc/failures/residual-offset.md``).
     - The offset row over 20 samples at tt and slow, with the offset bench without mismatch printed beside it (stretch row ``offset_nominal``). The sign-off run of commit 33a119a read 13.5 uV worst at tt and 12.6 uV at slow on the extracted core, and 1.3 uV and 0.7 uV without mismatch. The README gives the figures of the current circuit. The decomposition of the worst sample is not measured.
   * - R11
     - No pseudo-resistance met both the noise limit at 4 kHz and the leakage limit, because the input pair's gate current (7 to 65 pA) flowed through gates-at-VSS chains whose resistance spans orders of magnitude over the corners.
     - serious
     - NMOS chains in an isolated p-well, gated from a replica that carries about 10 nA, and a small error amplifier that drives the far end of both chains (VCF) so that the mean of vg stays at VCI while the chains carry the gate current. The OTA's mirror and cascodes carry less current with longer channels for lower noise (``doc/failures/vg-common-mode.md``, ``doc/noise-contributors.md``).
     - The noise row at every corner: 73.0 nV/rtHz worst at slow in the sign-off run, so more than 10 % margin. The common shift is within 5 mV of VCI at every corner (``make review-vg``, vg_level). The difference is open under C1 and R5.
   * - R12
     - The held operating point at vgp was not a DC solution, and the 500 Gohm node shunt in the sign-off options pulled vg down and hid the gate current.
     - serious if confirmed
     - The shunt is gone, with gmin of 1e-15 S, and every node has a DC path by design: vg through the chains to VCF, the OTA through its own power-down switches while EN is low (``doc/failures/ota-powerdown-operating-point.md``). The held benches start Newton from a nodeset written from schematic operating points (``make held-nodeset``).
     - At tt without mismatch the gain read 39.9501 dB without the shunt and 39.9392 dB with it, and the offset 15.1 uV and 15.5 uV, so the gain moved by 0.011 dB, just over the 0.01 dB asked, and the figure without the shunt stands. The vg level from a chopping transient at every corner is in the vg note.
   * - R13
     - The 10 Hz gain was fitted over a fifth of a period and moved by 0.26 dB with the fit model.
     - serious
     - The band bench runs one whole 10 Hz period after settling (102.8 ms), the gain bench 10 ms of 100 Hz, and the test-step error compares gains over windows of equal length. Every gain is printed with and without the drift term.
     - In the sign-off run the 10 Hz gain reads 39.92 dB with and without the drift term within 0.01 dB (README, Results). The band bench takes 20 to 30 minutes, so the sign-off configuration doubles every time-out.
   * - R14
     - CI used a quarter of the machine, and a chopping transient cost about 20 s of CPU per simulated ms.
     - serious
     - The Makefile uses every core. The profile (``doc/failures/transient-step-settings.md``) puts 88 % of the time in the transistor models and about 425 time points on every CLK edge.
     - Not met (listed as ``transient_speed``). Three recorded step settings gave 1.6, 2.4 and 3.1 times fewer Newton iterations at tt with the gain within 0.006 dB. Four settings were then tried on the gain bench at slow, and each of them stopped there (table in the note), so the benches keep 1 us steps and reltol 1e-4. CI's time is in the README.
   * - R15
     - The held decks read device parameters inside the OTA, which an extracted netlist renumbers.
     - serious
     - Sign-off decks read net voltages only. On-resistance and saturation margins moved to ``review/held_devices.sp``, run on the schematic by ``make review-devices``.
     - The loop, bandwidth and noise rows run on the extracted core at every corner in the sign-off run.
   * - R16
     - Model and logic figures must carry the locked names.
     - serious
     - One bench each, named model, logic and flow.
     - The ``model`` command bench runs the parameter decks of ``model/decks/`` and the whole circuit's 100 Hz chopping transient at each corner, and prints ``agreement_db`` (0.0003 dB at tt, 0.0142 dB worst at cold), ``band_min_db``, ``band_max_db`` and ``noise_uvrms``. The ``logic`` bench prints ``failures`` and ``unknowns`` (0 and 0 over 32,646 and 1,939 checks), and the ``flow`` bench ``setup_slack_ns``, ``hold_slack_ns`` and ``violations`` (224999.1 ns, 0.083 ns and 0). ``signoff run`` prints every one of these rows with a figure (README, Results). A planted Cin fault (ten units left out of one side) failed ``model_band_low`` at 39.485 dB at tt (``signoff sim``), and in the ``.ci/run`` of commit 07aaa94 at tt and fast only, because its runs at cold and slow stopped at a CLK edge (R18); the sign-off now plants it against the held gain row, which it fails at 39.508 to 39.523 dB at the four corners (planted-faults check of the ``.ci/run`` of commit 0f72c84), and a release count that a TM change no longer restarts fails ``logic_bench`` with 772 failures.
   * - R17
     - A cascode on the pair's drains has no headroom at slow with VCI of 0.3 V.
     - serious if chosen
     - Not chosen. The residual offset was met with long NMOS cascodes at the folding nodes instead.
     - ``make review-devices`` prints the saturation margin of the tail, the pair, the sinks, the cascodes and the mirror on the schematic: the smallest are the mirror at 44 mV (fast) and the PMOS cascode at 78 mV (slow). The pair keeps 118 mV at slow and 160 mV at fast.
   * - R18
     - At slow a long transient stopped with 'timestep too small' at a CLK edge or an EN fall when the bench's sources were written in another form.
     - serious
     - The logic's input bridge has 1 ps delays instead of 1 ns (``doc/failures/r18-clock-edge-stop.md``). Every long review run is checked for a stop at slow.
     - ``make review-r18`` (the failing environment, TM changed at 4.04 ms, EN low at 4.1 ms) now runs to its end at slow. The same kind of stop came back with looser step settings, so the hazard is not cured, only the case. It came back once more in the sign-off benches: the test-step bench of commit 532d6e8 stopped at slow at 35.770 ms, the CLK edge at which the step ends, in two whole runs, and runs through with the circuit of the next change (0.2285 %, ``doc/failures/clk-edge-stops-after-rrl-change.md``). In the ``.ci/run`` of that circuit (commit 07aaa94) the stop moved to the model bench of the planted Cin fault at cold and slow, so that fault was not shown caught there, and it stands in ``signoff/pending``.
   * - R19
     - Test-step mode left a lasting shift in the modes after it, up to 10 mV at OUT.
     - minor
     - OUT is held at VREF while PARK is high, so every mode starts from the same state (``doc/failures/mode-memory.md``).
     - ``make review-walk`` walks all twelve TM transitions, 4 ms a mode, at tt and slow. The visits of one mode now agree within 0.74 mV (normal), 1.70 mV (chop-stopped), 0.69 mV (input-short) and 0.002 mV (test-step) at tt, and within 0.90, 1.97, 0.89 and 0.03 mV at slow, against 2.5 mV (before: 3.4, 3.6, 2.4 and 0.02 mV at tt).
   * - R20
     - Every transient row was read within 1.5 ms of the release from SETTLE, while the pseudo-resistors were still draining the correction that the loop had put on vg. At tt the worst of the 20 offset samples read 12.1 uV in the window and 22.6 uV from 42 ms, still rising, and the chopper ripple grew with it.
     - serious
     - The ripple-reduction loop (ia_rrl) removes the offset where it arises, so vg holds no correction, and the ACQUIRE state of 24 periods lets it settle before the output is valid. Every chopping bench opens its window at 8.75 ms, one period after ACQUIRE falls.
     - ``make review-steady`` replays the three worst offset samples of each corner of the last sign-off run to 45 ms and reads the offset in the sign-off window and from 42 ms (``review/steady.py``). A replay of the offset bench without mismatch at slow to 40 ms with the loop's nodes saved (``build/scratch/slowprobe``) found the slow quantity of the earlier circuit: the common-mode level of the hold nodes, which starts near 67 mV above VREF after EN rises and settles over 18 ms, turned into offset at about 0.5 uV a mV, because the copies took each hold node's share of it alternately (``doc/failures/rrl-copy-alternation.md``). With the copies made once a period, the same run reads -6.7 uV from 5 ms to 12.5 ms with the level left alone or held at 40 mV by an ideal probe (``build/scratch/once``, ``once40``), and the offset row reads at most 18.96 uV at tt and 20.52 uV at slow over 20 samples each, with 7.44 and 6.74 uV without mismatch (single ``signoff sim`` runs ``build/me/offset3tt`` and ``build/me/offset3``, schematic blocks with the extracted OTA core). Replayed to 45 ms with ``review/steady.py`` (``build/review/steady_slow``), the two worst slow samples read 20.52 and 15.89 uV in the window and 20.49 and 15.66 uV from 42 ms, so at slow the window reads the steady state within 0.24 uV. The three worst tt samples read 18.96, 16.52 and 14.35 uV in the window and 21.66, 15.93 and 13.04 uV from 42 ms (``build/review/steady_tt``), so tt sample 13 still moves by 2.70 uV, against the 2 uV of the finding's test, and the worst samples miss its 17.5 uV at both corners; about 7 uV of each is the systematic part. The third slow sample was not replayed. ``review_r20_steady`` stays in ``signoff/pending``. ``make review-startup`` (50 ms with two mismatch samples at slow and at cold, ``build/review/startup-long``, an earlier circuit with the loop) settled within 10 mV after 3.0, 2.75, 3.0 and 3.0 ms, where the circuit before the loop took 44.75 ms at slow (R6).
   * - R21
     - At fast process, 1.08 V and 70 C the pair kept 9.2 mV and the PMOS cascode 5.0 mV of saturation margin, because VCI did not follow the folding-node level, and the held loop gain at 10 Hz fell to 26.5 dB.
     - serious
     - VCI is a copy of the folding node (a half-cascode follower on VCN over a sink finger), VCN and VCP come from cascode copies over triode devices, and the mirror runs in moderate inversion (1.9/16 um units) so that its Vsg covers its own and the cascode's Vds (``doc/failures/first-stage-headroom.md``).
     - Rows ``devices_margin`` at every corner and ``devices_margin_crossing``, ``phase_margin_crossing`` and ``noise_4khz_crossing`` at fast with 1.08 V and 70 C (``benches/devices.sp``, net voltages and bench-side device copies). In single-bench runs with the extracted core the smallest margin read 52.4, 51.8, 54.3 and 51.0 mV at tt, slow, fast and cold and 52.8 mV at the crossing. Once the held benches carried ia_rrl, the PMOS cascode at the crossing fell to 48.7 mV, because its returns and gm3 leave about 2 nA more in each folding node there and load the folding-sink gate, so the cascode branch carries about 6 % less. A VCP bias device 0.5 % wider moved that margin from the mirror to the cascode: 52.3, 51.1, 55.0 and 50.3 mV at the corners and 50.2 mV at the crossing (``build/pd/devices``), so the row holds with little to spare. ``make review-crossings`` gave 50.3 mV at sf and 57.0 mV at fs, both at 1.08 V and 70 C. The sign-off figures are in the README.
   * - R22
     - The VPR replica diode sat at Vgs = Vds = 4.9 mV at the same crossing, so the chains ran at 0.11 Gohm a side, and the noise at 4 kHz read 109.8 nV/rtHz.
     - serious
     - A follower lifts the replica's drain above VPR, so that it stays saturated at every corner (``doc/failures/pseudo-resistor-replica.md``). VPR does not reach 0.15 V above VCI as planned, because that needs chains about 40 times weaker in W/L.
     - The devices bench prints the replica's Vds (149 mV at the crossing against 4 kT/q = 118 mV, 272 to 408 mV at the corners), and the noise row at the crossing read 80.0 nV/rtHz in a single-bench run (``build/me/held-cross``), and 81.5 nV/rtHz once the held benches carried gm3 (``/tmp/p1/noise`` of that change), inside the 90 nV/rtHz aimed at.
   * - R23
     - With EN low the tail was pulled to VDD while vg went to VSS, so the eight pair units drew 0.2 to 0.28 uA through their oxide at 1.32 V, and the mirror gates sat across the whole supply too.
     - serious
     - The tail goes to VSS with vg, the mirror gate line (diode) to VDD, VPR to VSS, and the bias copies have enable switches in series (``doc/failures/powerdown-leakage.md``).
     - Rows ``powerdown_current`` (at most 50 nA at every corner) and ``powerdown_current_hot`` (fast, 1.32 V, 70 C) on ``benches/powerdown.sp``. The hot row first read 83.4 nA, and 93.5 nA once ia_rrl had its reset switches, of which the logic PMOS that are off with the whole supply across them took 37.8 nA and the NMOS cascodes of ia_ota, through the closed demodulating chopper, 22.4 nA. With EN low, PI and PIB are now both held low, and the off PMOS of the always-on logic have 0.2 um channels at 1.4 times the width (in this kit a longer NMOS leaks more, so the NMOS stay short or are stacked). The bench then reads 1.9, 0.9, 6.5 and -0.2 nA at tt, slow, fast and cold and 41.1 nA at fast with 70 C (single-bench runs, ``build/pd/corners`` of that change, extracted OTA core; ``doc/failures/powerdown-leakage.md``). The ``.ci/run`` of commit 07aaa94, whose ia_rrl has a latch more in its always-on logic, reads 43.18 nA there.
   * - R24
     - The extracted core coupled PI 6.24 fF into fold_p against 0.56 fF into fold_n, pi_n 12.2 fF into the mirror gate line, and OUT 2.45 fF into VGN against 0.057 fF into VGP.
     - serious
     - The routing channels keep a quiet track between the signal nets and the lines that swing, VGP and VGN lie between quiet bus columns, and the columns beside fold_p and fold_n run the whole height of the bus (``doc/failures/phase-coupling.md``).
     - Row ``coupling_symmetry`` of ``signoff/ia_ota.toml`` (``layout/coupling.py`` on the extracted netlist of the run) holds the worst difference of the five pairs to 20 %. It read 1.28 % (OUT 0.096 and 0.095 fF to VGP and VGN, PI 0.0475 fF to each folding node). The phase lines still reach the mirror gate line unequally (pi_n 0.17 fF and pib_n 0.97 fF), which the row does not judge.
   * - R25
     - After a test-step visit, chop-stopped read 3.70 mV against 0.48 mV after input-short at tt, and the visits of chop-stopped spread by 2.8 to 3.5 mV at every corner. The Ctest tee nodes had no DC path.
     - minor
     - The tee nodes are tied to VREF whenever STEP and STEPB are both low, through minimum NMOS switches driven from a NOR of the two, so that a test-step visit leaves no charge there. When TM leaves test-step while the step runs, ia_ctrl stops the step one period before SETTLE and PARK start, so that the closed loop brings OUT back from the step plateau before it is parked. Parked straight from the plateau, the OTA was still relaxing when SETTLE fell (folding nodes 1.38 mV apart against 0.13 mV after input-short), and vg kept the difference (``doc/failures/mode-memory.md``).
     - ``make review-walk`` walks all twelve transitions at tt and slow. With the tee reset and before ACQUIRE, at 4 ms a mode (``build/me/walk-tee``, tt), the visits agreed within 0.75 mV (normal), 1.74 mV (chop-stopped, 2.06 mV right after test-step against 0.33 and 0.32 mV), 0.69 mV (input-short) and 0.007 mV (test-step). The walk now dwells 10 ms a mode, so that each reading follows its release sequence. With the loop, at 10 ms a mode (``build/review/walk``), slow holds every mode within 1.17 mV, but at tt chop-stopped reads -4.20 mV right after test-step against -0.58 and -0.47 mV after the other modes (spread 3.73 mV), so the finding stood open in ``signoff/pending`` until the run below. In runs of 10 ms in a first mode and 10 ms of chop-stopped at tt (``build/scratch/walk``, extracted OTA core), chop-stopped read 0.564 mV after input-short and -3.463 mV after test-step before the step was stopped first, and 0.768 mV after test-step with it. With the step stopped first, the copies of ia_rrl made once a period and the tee nodes reset to VREF, ``make review-walk`` ran to its end at tt and slow (``build/review/walk``, 10 ms a mode, on commit e8c3f8c): the visits agree within 0.026 mV (normal), 0.283 mV (chop-stopped: -0.411 mV after normal, -0.359 mV after test-step, -0.642 mV after input-short), 0.006 mV (input-short) and 0.002 mV (test-step) at tt, and within 0.008, 0.321, 0.011 and 0.002 mV at slow, inside the 2.5 mV.
   * - R26
     - The start-up measurement passed a dead amplifier, reading settle_ms = 0.250 with an output held at VDD.
     - serious
     - The measurement fails unless the fitted steady gain lies within 10 % of 100.
     - ``tests/test_measure.py``: a known settling answer, a stuck output, an inverted gain and a half gain, the last three of which must fail.
   * - R27
     - The Miller-capacitor fault patch applied only with fuzz, several records quoted figures of older circuits, and the gm/ID sweep fell back to a machine path.
     - minor
     - Every fault patch is regenerated against its file and checked with ``git apply --check``. The R8, R10 and R14 rows, the vg note and the noise contributor table name the commit whose circuit gave their figures. ``sizing/gmid.py`` stops without PDK_ROOT.
     - ``git apply --check`` of each ``[[fault]]`` patch, run before every sign-off of this change. The README and datasheet tables are written by ``doc/tables.py`` from a sign-off run's values, and name that run.
   * - R28
     - During SETTLE and PARK vg is shorted and OUT parked, so neither new loop sees its error, and at the release the offset window closed 1.45 ms later, before a 100 Hz loop could settle.
     - serious
     - ia_ctrl runs ACQUIRE for 24 periods after PARK, with the electrodes connected and the loop closed. ia_rrl holds while PARK is high and runs with a second pair of sense capacitors (twice the speed) while ACQUIRE is high. The windows open after ACQUIRE. The DC servo part of the finding waits for the servo.
     - The ``ripple`` bench settles from EN within 3.5 to 3.7 ms at tt, fast and cold (``build/me/rrl2``), inside ACQUIRE, and the start-up row (10 ms) holds at every corner in the sign-off run. The logic bench checks the sequence through every TM pair, changes during SETTLE, PARK and ACQUIRE, and EN dropped during ACQUIRE.
   * - R29
     - A correction held in a test mode keeps acting: with the ripple loop held in chop-stopped mode, gm3 would keep its current at the folding nodes, so the held step would read near zero after normal mode and in full after EN.
     - serious
     - HOLD holds ia_rrl and sends gm3's current to VSS with both returns open, so the folding nodes carry the OTA's own currents. The servo part waits for the servo.
     - The holdstep runs at tt read the held step at -27.681 mV both from EN and through the sequence 00, 11, 01 (``build/rrl-holdstep``, against -27.60 and -27.58 mV before the loop).
   * - R30
     - A DAC of 3.75 pF a side would raise the noise gain from 1.12 to 1.5 and the noise at 70 C to about 112 nV/rtHz.
     - serious
     - Not built yet. The noise budget with the DAC stays with the DC servo, which is later work.
     - None yet. The servo is listed in ``signoff/pending`` (``dc_servo``).
   * - R31
     - A 0.5 Hz analog integrator needs about 1 pS at its input, at which 0.2 pA of leakage moves OUT by 200 mV.
     - serious
     - Not built yet. The plan splits the servo into a coarse DAC set by the logic and a fine loop at a hundred times the conductance.
     - None yet (``dc_servo`` in ``signoff/pending``).
   * - R32
     - The new benches at 15 s of CPU per simulated ms would have doubled CI's time.
     - serious
     - The ripple row runs the worst equivalent offset of each corner, taken from held operating points, in one chopping transient at cold and at fast, and the runs longer than 20 ms (steady state, walk, long start-up) are make targets.
     - The guide's table of wall times (simulation time) and the ``.ci/run`` time in the README. The ``spec`` group of the circuit with the loop adds up to about 550 minutes of wall time a core with every core busy, and the band run alone took more than its 60-minute time-out in the first whole run of this circuit, so the band bench now has 60 minutes doubled by ``patience = 2``, and the ``.ci/run`` of commit 07aaa94 took 99 minutes on 8 cores. The test-step bench now runs its two modes side by side and the planted Cin fault needs no chopping transient; the ``.ci/run`` of commit 0f72c84 took 119.6 minutes on a day when this machine ran each transient about 1.4 times slower than before. The 60 minutes are missed (``transient_speed`` in ``signoff/pending``).
   * - R33
     - A loop gain of 30 dB left 11.1 mV of ripple at fast, and gm3 at gm1/10 in the folding nodes would have moved the diode level by 23 mV.
     - minor
     - gm3 carries 100 nA a side (0.2 uA, inside the 0.3 uA budget), because in this loop it gives all the gain, and two sinks on the folding-sink gate return its current, so that the folding nodes carry the same DC current.
     - Row ``ripple`` at cold and fast: 4.42 and 2.95 mV (``build/me/rrl2``), and 3.69 and 2.35 mV in the ``.ci/run`` of commit 07aaa94, whose copies are made once a period, against the 205 and 363 mV that the model gives without the loop for the same offsets (``make ecg``), at least 33 dB of reduction. gm3 adds 4.2 % and 4.5 % to the noise power at 4 kHz at tt and slow (``build/rrl-noise2`` against ``build/rrl-noise``), and the offset bench without mismatch reads 7.43 uV at tt with the loop against 7.79 uV without it (``doc/failures/rrl-hold-step.md``).
   * - R34
     - At ff, 70 C the test step read 2.90 % (1.08 V) and 2.61 % (1.32 V) low, because the off tee resets leaked.
     - serious
     - The tee resets go to VREF (``doc/failures/tee-reset-leak.md``).
     - Row ``test_step_crossing``: 0.40 and 0.42 % (``.ci/run`` of commit 0f72c84).
