# Chopper edge glitches set the raw ripple peak

## Symptom
At tt with 0.77 mV in series with the OTA input and the ripple-reduction loop settled (run `build/rrl-quick3`, 9 ms), the triangle at OUT settles at 4.0 mV, but the largest distance of OUT from its period mean is 17.7 mV, against the 10 mV of the ripple row.

## Cause
Every chopper edge leaves a glitch at OUT that lasts a few tens of nanoseconds: 12 mV at 45 ns after the straight edge and 6 mV at 340 ns, at the second edge of the non-overlap gap. The same glitches appear without the loop (run `build/rrl-norrl`, the bench without ia_rrl, 4 ms at tt): 13.6 mV above the level just before the straight edge and 9 mV below it at the crossed edge. They come from the switches of the main choppers, which the loop neither causes nor can remove.

## Fix
The ripple measurement reads the peak of OUT after a 1 us sliding average, which leaves a 15 mV glitch of 20 ns below 0.3 mV and moves the triangle by under 1 %. It prints the raw peak beside it (`ripple_raw_mv`). At tt the averaged peak is 6.5 mV.
