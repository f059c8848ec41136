Design review
=============

The architecture was reviewed before the first circuit was written, by reading it against the requirements and working each case by hand. A second reading of the architecture and the specification added cases C1 and C2. Each finding below names the run or test that covers it. "Not yet run" means that the run does not exist yet, and the finding is listed in ``signoff/pending``. Figures come from schematic runs of the leaf blocks unless stated otherwise.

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
     - The loop, bandwidth and noise benches print every held phase level and the on-resistance of each closed switch (``ron_*_ohm``) at every corner of the sign-off run. In the sign-off run the input chopper reads 2.1 kohm at tt and 10.2 kohm at cold, and the feedback chopper 2.7 kohm and 13.4 kohm. The 100 ms chop-stopped transient at fast and hot with 1.08 V is not yet run.
   * - R2
     - A bootstrapped gate exceeds the 1.6 V terminal limit of the kit at fast.
     - serious
     - No node of the IP rises above VDD.
     - Not yet run (a fast transient with the safe-operating-area check switched on).
   * - R3
     - A bench servo through 1e12 H resonates with Cfb near 16 Hz and corrupts the held gain and the loop gain.
     - serious
     - The servo inductor is 1e20 H. Bandwidth is taken against the gain at 100 Hz, and phase margin at the last unity crossing. The servo gain is 1 around the level of vgp, not 1000, because no operating point was found with 1000 (``doc/failures/held-servo-operating-point.md``).
     - Every held bench prints its closed-loop gain at 10 Hz, 100 Hz and 1 kHz, and the loop bench prints its number of unity crossings. In the sign-off run the 10 Hz and 100 Hz figures agree within 0.005 dB at every corner (39.966 and 39.963 dB at tt), and the loop has one crossing at every corner. The 1 kHz figure is 0.1 to 0.3 dB lower because of the closed-loop pole near 4 kHz, not because of the servo.
   * - R4
     - The steady chopper ripple is gm1 Vos/(4 fchop Cc), twice the first estimate, and can clip the output with ECG present.
     - serious
     - The swing budget takes the larger ripple, and the equivalent OTA offset must stay under 0.5 mV for the worst seed at cold.
     - Not yet run (the model's ten-second record and a long transistor run at cold).
   * - R5
     - Leakage at vg was budgeted as common mode only, but pseudo-resistor mismatch turns it into a vg difference that acts as offset.
     - serious
     - A vg difference under 0.1 mV for the worst seed at 70 C and a common shift under 5 mV.
     - Not yet run (an operating point of the input network and the OTA over 20 seeds at slow). One mismatch seed at tt already showed a mean vg difference of 0.1 mV, so the limit is at risk.
   * - R6
     - SETTLE releases vg with charge left on Cfb from a railed output.
     - serious
     - During SETTLE the input is at VREF and both Cfb plates are at VREF, and chopping transients start from EN rising.
     - The startup bench prints settle_ms and the peak-to-peak ripple of each chopping period (``ripple_periodNN_mv``) with a 2.5 mV, 100 Hz input, at every corner, to 8 ms and without mismatch. In the sign-off run every corner settles in 3.0 ms, and the ripple of the last period reads 58 to 124 mV peak to peak. The 50 ms run at slow and cold with a mismatch seed is not yet run.
   * - R7
     - A chop-stopped reading depends on the modes before it.
     - serious
     - SETTLE follows every TM change, and the step drive rests at equal levels outside test-step mode and during SETTLE.
     - ``make review-holdstep`` runs ``benches/holdstep.sp`` at tt and slow, with 0.2 mV inserted in series with the OTA input in place of a mismatch seed. It enters 01 from EN and through 00, 11 and 01, and prints the held step of each entry, their ratio, and the step over 101 Vos. With +0.2 mV the held step read -25.6 mV from EN and -30.7 mV through 00, 11 and 01 at tt, and -24.6 mV and -30.3 mV at slow. The reading therefore still depends on the modes before it, by 20 % at tt and 23 % at slow, and the cause is not yet found. R7 stays open in ``signoff/pending``. The two signs of Vos differ by a gain of 163 from the OTA input at tt, against 101 for Vos (Cin + Cfb)/Cfb alone, so Cp (mostly the gate capacitance of the input pair) adds about 60 %.
   * - R8
     - The test-step drive and the feedback chopper switch at different times, which lowers the step gain by 1.6 % per microsecond of skew.
     - minor
     - The drive is formed in ia_input from the voltage-chopper phases gated by STEP.
     - ``make review-gap`` reruns the teststep bench at cold and slow on a copy of the cells with both gap capacitors doubled in area (``review/double-gap.patch``). With the gap doubled, error_pct read 0.56 % at cold and 1.61 % at slow, against 0.60 % and 1.73 % with the normal gap in the sign-off run, so it moved by less than 0.2 %.
   * - R9
     - The bandwidth row is set on the extracted core, but every bench ran on schematic blocks.
     - serious
     - The drawn core replaces the schematic in every bench that instantiates ia_ota.
     - Not yet run (no layout yet). The bandwidth row is judged on the schematic, and the extracted figure is listed as pending.
   * - C1
     - The long-term ripple state, in which the pseudo-resistors have removed the correcting charge from vg, is never simulated, and nothing checks the 0.5 mV offset budget.
     - serious
     - A row on the worst-seed equivalent OTA offset, including the vg leakage difference, at cold and at 70 C, and one mismatched gain run from the long-term vg state.
     - Not yet built (listed as ``offset_budget``). One mismatch seed at tt, run to 10 ms in input-short mode, showed the ripple growing from 87 to 98 mV peak to peak as vg moved, with a time constant of a few milliseconds rather than seconds, so the long-term state is reached within a transient of some tens of milliseconds.
   * - C2
     - A single SETTLE signal both opens the vg switches and returns Cfb to OUT, so charge from a railed output can be trapped on vg.
     - serious
     - SETTLE opens the vg switches first. PARK holds both Cfb plates at VREF and SHORT holds the input for one more clock period, and only then is Cfb returned to OUT.
     - Already handled in ``rtl/ia_ctrl.sv``. The holdstep run prints the delay from SETTLE falling to PARK and SHORT falling, and enters 01 with the offset of each sign, so that OUT starts from each rail. At tt and slow SETTLE falls at 2.270 ms and PARK and SHORT 250 us later. With 0.2 mV of each sign the held output read -25.6 mV and +39.6 mV at tt, near the expected size and nowhere near a rail, so no charge is trapped on vg. The two readings differ in size because of the raw offset of the OTA with the choppers held, about +43 uV at tt.
