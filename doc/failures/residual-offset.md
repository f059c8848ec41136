# Residual offset above 25 uV

## Symptom
The offset bench (input-short mode, chopping, mismatch) read 3.2 uV for one seed and 28.0 uV for another at tt, over the limit of 25 uV.

## Cause
Most of the residual offset is systematic. With no mismatch and no offset at all, the same bench read 1.84 mV at the output, or 18.4 uV at the input, and the output carried a 19 mV peak-to-peak ripple at the chopping edges. An offset of 0.2 mV inserted in series with the OTA input moved the residual by less than 0.1 uV. Halving the width of the demodulating and mirror choppers in the OTA, or of the feedback chopper, changed it by under 1 %, so charge injection of those switches is not the cause. The remaining candidate is the swap of the two folding nodes at each chopping edge, because the diode side and the output side of the folded cascode sit at slightly different voltages.

## Attempts

| Attempt | Change | Residual at tt without mismatch |
|---|---|---|
| 1 | OTA cascodes from 4/1 um to 8/2 um, for more output resistance | 18.4 uV to 15.1 uV |

Each run above is the offset bench at tt with nominal models, 3.8 ms from EN, measured over the four chopping periods after 2.75 ms. After attempt 1 the sign-off run (20 samples at tt and 20 at slow) read from 1.2 uV to 41.5 uV at tt and up to 50.3 uV at slow, with 2 samples over 25 uV at tt and 8 at slow. The row stays in `signoff/pending` until it is met.
