Design review
=============

The architecture was reviewed before the first circuit was written, by reading the plan against the requirements and working each case by hand. A second reading of the plan and the specification added cases C1 and C2. Each finding below names the run or test that covers it. "Not yet run" means that the run does not exist yet, and the finding is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the choppers held, a bootstrapped switch gate has no defined level, and at cold (ss, 1.08 V, 0 C) its on-resistance reaches megaohms.
     - serious
     - Electrode-level switches are static transmission gates with bulk tied to the electrode-side terminal, gates driven rail to rail in every mode, sized for at most 20 kohm at cold.
     - The loop bench prints the held phase levels and the on-resistance of each electrode-level switch at every corner.
   * - R2
     - A bootstrapped gate exceeds the 1.6 V terminal limit of the kit at fast.
     - serious
     - No node of the IP rises above VDD.
     - Not yet run (a fast transient with the safe-operating-area check switched on).
   * - R3
     - A bench servo through 1e12 H resonates with Cfb near 16 Hz and corrupts the held gain and the loop gain.
     - serious
     - The servo inductor is 1e20 H (crossing at 1.6 mHz), bandwidth is taken against the gain at 100 Hz, and phase margin at the last unity crossing.
     - The bandwidth bench prints its gain at 10 Hz, 100 Hz and 1 kHz, and the loop bench prints its number of unity crossings.
   * - R4
     - The steady chopper ripple is gm1 Vos/(4 fchop Cc), twice the plan's first figure, and can clip the output with ECG present.
     - serious
     - The swing budget takes the larger ripple, and the equivalent OTA offset must stay under 0.5 mV for the worst seed at cold.
     - Not yet run (the model's ten-second record and a long transistor run at cold).
   * - R5
     - Leakage at vg was budgeted as common mode only, but pseudo-resistor mismatch turns it into a vg difference that acts as offset.
     - serious
     - A vg difference under 0.1 mV for the worst seed at 70 C and a common shift under 5 mV.
     - Not yet run (an operating point of the input network and the OTA over 20 seeds at slow).
   * - R6
     - SETTLE releases vg with charge left on Cfb from a railed output.
     - serious
     - During SETTLE the input is at VREF and both Cfb plates are at VREF, and chopping transients start from EN rising.
     - The startup bench prints settle_ms and the ripple of each chopping period with a 2.5 mV, 100 Hz input.
   * - R7
     - A chop-stopped reading depends on the modes before it.
     - serious
     - SETTLE follows every TM change, and the step drive rests at equal levels outside test-step mode.
     - Not yet run.
   * - R8
     - The test-step drive and the feedback chopper switch at different times, which lowers the step gain by 1.6 % per microsecond of skew.
     - minor
     - The drive is formed in ia_input from the voltage-chopper phases gated by STEP.
     - Not yet run (the teststep bench rerun with the non-overlap gap doubled).
   * - R9
     - The bandwidth row is set on the extracted core, but every bench ran on schematic blocks.
     - serious
     - The drawn core replaces the schematic in every bench that instantiates ia_ota.
     - Not yet run (no layout yet). The bandwidth row stays pending with its schematic figure.
   * - C1
     - The long-term ripple state, in which the pseudo-resistors have removed the correcting charge from vg, is never simulated, and nothing checks the 0.5 mV offset budget.
     - serious
     - A row on the worst-seed equivalent OTA offset, including the vg leakage difference, at cold and at 70 C.
     - Not yet run.
   * - C2
     - A single SETTLE signal both opens the vg switches and returns Cfb to OUT, so charge from a railed output can be trapped on vg.
     - serious
     - SETTLE opens the vg switches first. PARK holds both Cfb plates at VREF and the input short for one more clock period, and only then is Cfb returned to OUT.
     - Not yet run (a chop-stopped run with an inserted offset, entered with OUT at each rail).
