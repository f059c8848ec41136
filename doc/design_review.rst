Design review
=============

The architecture was reviewed before the first circuit was written, by reading it against the requirements and working each case by hand. A second reading of the architecture and the specification added cases C1 and C2. The first whole circuit was then run with one change at a time in scratch copies, which gave findings R10 to R19. Each finding below names the run or test that covers it. "Not yet run" means that the run does not exist yet, and the finding is listed in ``signoff/pending``. The review runs are make targets outside CI (``make review`` runs them all). Figures come from schematic runs of the leaf blocks with the extracted OTA core unless stated otherwise.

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
     - The electrode-level switches print their on-resistance in ``make review-devices`` (``benches/held_devices.sp``, schematic, held operating point): the input chopper reads 2.1 kohm at tt and 10.2 kohm at cold, and the feedback chopper 2.7 kohm and 13.4 kohm. The sign-off held benches print every held phase level. ``make review-hold`` runs 100 ms in chop-stopped mode from EN at fast process, 70 C and 1.08 V. The feedback path holds and vg stays 9.2 mV below VCI, but the held output leaves VREF with the pseudo-resistor time constant (-35 mV at 5 ms, -86 mV at 10 ms, and the rail, -534 mV, from 60 ms on). A chop-stopped reading must therefore be taken within about a millisecond of the release, as the holdstep runs do.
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
     - ``make review-ripple`` runs ia_ota with its bias block over 20 samples at cold and slow (worst held input offset 0.42 mV at cold and 0.46 mV at slow, extracted core), then the whole circuit for 100 ms at cold, past five pseudo-resistor time constants, with 0.42 mV of each sign in series with the OTA input (``benches/ripple_long.sp``). The ripple grows from about 20 mV peak to peak in the first milliseconds to 150 to 170 mV, about 85 mV peak, where the model gives 105 mV (251 mV per mV at cold). ``make ecg`` runs the model's ten-second records with the worst equivalent offset of each corner (vg difference included, C1): the ripple peak is 199, 121, 363 and 205 mV at tt, slow, fast and cold, and with 1 mV R waves the fast record exceeds the 0.4 V swing budget by 62.5 mV (datasheet, ECG records). The swing budget is therefore not held while C1 is open (``offset_budget`` in ``signoff/pending``).
   * - R5
     - Leakage at vg was budgeted as common mode only, but pseudo-resistor mismatch turns it into a vg difference that acts as offset.
     - serious
     - A vg difference under 0.1 mV for the worst seed at 70 C and a common shift under 5 mV.
     - ``make review-vg`` (``benches/vg_match.sp``, 20 samples, held operating point, each side free in turn) read the vg difference on the schematic with the OTA before its resizing: 0.35 mV worst at slow and 0.71 mV at cold, against 0.1 mV. On the final circuit with the extracted core most held operating points failed, so the deck was run with ``--schematic`` at every corner (runs ``build/review/vg-match-schematic`` and ``-ttfast``), where all 160 were found: 0.28 mV worst at slow, 0.65 mV at cold, 0.83 mV at tt and 1.20 mV at fast. The common shift on the final circuit is within 4.1 mV of VCI at every corner (``benches/vg_level.sp``, chopping, nominal). Open in ``signoff/pending`` with C1.
   * - R6
     - SETTLE releases vg with charge left on Cfb from a railed output.
     - serious
     - During SETTLE the input is at VREF and both Cfb plates are at VREF, and chopping transients start from EN rising.
     - The startup bench prints settle_ms and the peak-to-peak ripple of each chopping period with a 2.5 mV, 100 Hz input at every corner, to 8 ms without mismatch, and settles in 3.0 ms at every corner in the sign-off run. ``make review-startup`` runs the same bench to 50 ms with two mismatch samples at slow and at cold. Both cold samples settle in 2.75 ms, but both slow samples leave the 10 mV band until 44.75 ms, and the ripple of cold sample 1 grows from 45 mV to 266 mV peak to peak as vg loses its correcting charge (the state of R4 and C1). Open in ``signoff/pending``.
   * - R7
     - A chop-stopped reading depends on the modes before it.
     - serious
     - SETTLE follows every TM change, and the step drive rests at equal levels outside test-step mode and during SETTLE.
     - Fixed with R19. ``make review-holdstep`` inserts 0.2 mV in series with the OTA input and enters 01 from EN and through 00, 11 and 01. The held step now reads -27.60 mV from EN and -27.58 mV through the sequence at tt, and -22.37 mV and -22.34 mV at slow (before the fix, -25.6 mV against -30.7 mV at tt).
   * - R8
     - The test-step drive and the feedback chopper switch at different times, which lowers the step gain by 1.6 % per microsecond of skew.
     - minor
     - The drive is formed in ia_input from the voltage-chopper phases gated by STEP.
     - ``make review-gap`` reruns the teststep bench at cold and slow on a copy of the cells with both gap capacitors doubled in area (``review/double-gap.patch``). With the gap doubled, error_pct read 0.56 % at cold and 1.61 % at slow, against 0.60 % and 1.73 % with the normal gap in the sign-off run, so it moved by less than 0.2 %.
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
     - The offset row over 20 samples at tt and slow, with the offset bench without mismatch printed beside it (stretch row ``offset_nominal``). The sign-off run reads 13.5 uV worst at tt and 12.6 uV at slow on the extracted core, and 1.3 uV and 0.7 uV without mismatch. The decomposition of the worst sample is not measured.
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
     - Not met (listed as ``transient_speed``). Three recorded step settings gave 1.6, 2.4 and 3.1 times fewer Newton iterations at tt with the gain within 0.006 dB, and each of them stopped at slow, so the benches keep 1 us steps and reltol 1e-4. CI's time is in the README.
   * - R15
     - The held decks read device parameters inside the OTA, which an extracted netlist renumbers.
     - serious
     - Sign-off decks read net voltages only. On-resistance and saturation margins moved to ``benches/held_devices.sp``, run on the schematic by ``make review-devices``.
     - The loop, bandwidth and noise rows run on the extracted core at every corner in the sign-off run.
   * - R16
     - Model and logic figures must carry the locked names.
     - serious
     - One bench each, named model, logic and flow.
     - The ``model`` command bench runs the parameter decks of ``model/decks/`` and the whole circuit's 100 Hz chopping transient at each corner, and prints ``agreement_db`` (0.0003 dB at tt, 0.0142 dB worst at cold), ``band_min_db``, ``band_max_db`` and ``noise_uvrms``. The ``logic`` bench prints ``failures`` and ``unknowns`` (0 and 0 over 32,646 and 1,939 checks), and the ``flow`` bench ``setup_slack_ns``, ``hold_slack_ns`` and ``violations`` (224999.1 ns, 0.083 ns and 0). ``signoff run`` prints every one of these rows with a figure (README, Results). A planted Cin fault (ten units left out of one side) fails ``model_band_low`` at 39.485 dB, and a release count that a TM change no longer restarts fails ``logic_bench`` with 772 failures.
   * - R17
     - A cascode on the pair's drains has no headroom at slow with VCI of 0.3 V.
     - serious if chosen
     - Not chosen. The residual offset was met with long NMOS cascodes at the folding nodes instead.
     - ``make review-devices`` prints the saturation margin of the tail, the pair, the sinks, the cascodes and the mirror on the schematic: the smallest are the mirror at 44 mV (fast) and the PMOS cascode at 78 mV (slow). The pair keeps 118 mV at slow and 160 mV at fast.
   * - R18
     - At slow a long transient stopped with 'timestep too small' at a CLK edge or an EN fall when the bench's sources were written in another form.
     - serious
     - The logic's input bridge has 1 ps delays instead of 1 ns (``doc/failures/r18-clock-edge-stop.md``). Every long review run is checked for a stop at slow.
     - ``make review-r18`` (the failing environment, TM changed at 4.04 ms, EN low at 4.1 ms) now runs to its end at slow. The same kind of stop came back with looser step settings, so the hazard is not cured, only the case.
   * - R19
     - Test-step mode left a lasting shift in the modes after it, up to 10 mV at OUT.
     - minor
     - OUT is held at VREF while PARK is high, so every mode starts from the same state (``doc/failures/mode-memory.md``).
     - ``make review-walk`` walks all twelve TM transitions, 4 ms a mode, at tt and slow. The visits of one mode now agree within 0.74 mV (normal), 1.70 mV (chop-stopped), 0.69 mV (input-short) and 0.002 mV (test-step) at tt, and within 0.90, 1.97, 0.89 and 0.03 mV at slow, against 2.5 mV (before: 3.4, 3.6, 2.4 and 0.02 mV at tt).
