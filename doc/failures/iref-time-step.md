# Transients stopped on node IREF

## Symptom
The teststep bench at cold stopped at 11.895 ms with a time step too small, exactly at a CLK edge. The same deck with a smooth tanh clock stopped at 0.519 ms, and another run with `trtol` at 7 stopped at 72 us, both naming node IREF. The first stop was repeatable.

## Cause
The bench fed IREF from a bare 100 nA current source. The node then has no damping of its own apart from the long-channel diode of the bias block, and ngspice could not converge on it at some steps.

## Fix
The bench environment puts 1 pF of pad and routing capacitance on the IREF pin. The cold teststep deck then ran through 12.2 ms.
