# Gain bench stopped at a CLK edge at slow

## Symptom
The gain bench at slow stopped at 1.14503 ms with a time step too small, 30 ns into a falling CLK edge. Nothing in the circuit moved fast at that point. CLK was at 0.76 V and the clock input had not switched yet. The stop was repeatable.

## Cause
Between chopping edges the transient ran at the maximum step of 2 us, and at the breakpoint of the CLK source the step fell to 10 ns at once. With gear integration, that step ratio left Newton without a solution at the next point. Raising gmin or reltol, or allowing 100 iterations per point, gave the same stop, while trapezoidal integration and a maximum step of 1 us both ran through.

## Fix
Every chopping bench limits the step to 1 us and keeps gear integration. The gain bench at slow then ran to its end, at about 15 % more CPU time.

## Later
The review deck for design review finding R18 stopped the same way, 30 ns into a falling CLK edge at slow, with the 1 us limit in place. The stop went away with 1 ps delays on the input bridge of the co-simulated logic, and the chopping benches now take 10 us steps (see the notes on the slow transient that stopped at a CLK edge and on chopping transients with looser step settings).
