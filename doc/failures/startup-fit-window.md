# Start-up read late from a short gain fit

## Symptom
With ACQUIRE in the sequence, the start-up bench read 8 ms at tt (`build/me/tt1`), and the 50 ms start-up with mismatch read 14.0 ms for slow sample 2 (`make review-startup`, `build/review/startup-long`). The per-period residual of that run, after the fitted gain times the input was taken out, swung by 6 mV at 100 Hz for the whole 50 ms.

## Cause
The measurement fits the steady level and gain over its last periods and takes the first period after which the residual stays within 10 mV of the level. The fit spanned 16 chopping periods, 4 ms, less than half a period of the 100 Hz tone, and read the gain at 97.7 instead of 99.5. The 2 % gain error left a 100 Hz residual of 6 mV, which with the ripple crossed the band long after the output had settled.

## Fix
The fit spans 40 periods, one whole period of the tone, and the start-up bench runs to 18.8 ms, so that the fit lies after ACQUIRE. The same records then read 3.0 ms at tt and 3.0 and 2.75 ms for the two slow samples, with gains of 99.31, 99.35 and 99.51.
