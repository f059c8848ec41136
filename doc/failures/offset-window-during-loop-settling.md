# The offset bench reads the ripple loop while it settles

## Symptom
With ia_rrl in the circuit, the offset bench without mismatch (`signoff sim signoff/intcia.toml offset --samples 0`, run `build/rrl-offset0`) reads 7.224 uV at tt and 2.469 uV at slow, against 1.33 and 0.63 uV without the loop. Both are inside the 25 uV of the row, but above the 3 uV of the systematic budget.

## Cause
The bench averages four chopping periods from 2.75 ms, 0.25 ms after PARK releases the loop. The loop closes near 300 Hz and needs about 2.5 ms to settle, so the window sees the triangle of the release and the residual offset that goes with it. Copies of the bench run to 8 ms and read from 7 ms (run `build/rrl-offset8`, tt) give 0.371 uV with the loop and 1.451 uV without it, so the settled loop lowers the systematic offset.

## Fix
Not yet made. The ACQUIRE state of the logic (24 periods, loop at 595 Hz) settles the loop before the windows open, and the offset bench's window must move past ACQUIRE when the logic and the clock cell bring it out. Until then the offset row reads the loop mid-settling.
