# Ripple-reduction loop: positive feedback, then a slow loop

## Symptom
In the first chopping transient of the loop at tt (run `build/rrl-quick1`, 7 ms, 0.77 mV in series with the OTA input), the triangle at OUT grew after the release from 87 mV to 383 mV, twice the size it reaches without the loop. With the sign corrected (run `build/rrl-quick2`), the triangle fell from 97 mV, but by only 14 % a chopping period, a closed loop near 96 Hz against the 300 Hz intended.

## Cause
The gm3 devices were wired so that the hold node that gathers the straight phase steered current into FOLDP, which adds to the offset current instead of cancelling it. The loop was slow because the ripple at OUT is not the triangle of the open amplifier: the main loop settles the chopped offset within about 30 us of each edge, so the ripple at OUT for a given current into the folding nodes is about a third of gm1 Vos/(4 fchop Cc), and the loop gain is a third of its estimate.

## Fix
The gm3 gates are crossed, and the sense capacitors went from 28 to 41 fF with the hold capacitors from 3 to 1.5 pF. The closed loop then reads 299 Hz at tt (run `build/rrl-quick3`), without overshoot, and the averaged ripple 6.5 mV at tt and 3.9 mV at fast (run `build/rrl-quick3f`), each 9 ms long.

The triangle that is left is a quarter of the voltage that gm3 needs between its gates, and in weak inversion that voltage grows as the atanh of the correction over the tail current. With one unit (100 nA) the 1.14 mV sample at fast was estimated to need 30 mV, a triangle of 7.5 mV, while the vg correction of the release drains and hands its part to gm3 over 5 to 18 ms. gm3 therefore runs on two units (200 nA), with the sense capacitors back at 28 fF and the hold capacitors at 2.05 pF for the same speed. Run to 30 ms at fast (run `build/rrl-fast30`), the triangle creeps from 1.46 mV at 13 ms to 1.76 mV at 30 ms while the averaged peak stays between 3.82 and 3.98 mV, and the loop reads 309 Hz.
