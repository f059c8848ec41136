# Resets on the loop's copy capacitors

## Symptom
With reset switches to VREF on every capacitor node of ia_rrl (hold, copy and sense nodes), the offset bench without mismatch read 14.55 uV at slow against 6.50 uV without the two copy resets (`signoff sim ... offset --corner slow --samples 0`, runs `build/me/offset`, `build/me/offE`, `build/me/offF` and `build/me/offG`, extracted OTA core, other blocks as schematics). The worst of the 20 slow samples read 33.27 uV, over the limit of 25 uV. Replayed to 27.5 ms, the nominal run fell from 14.56 to 7.81 uV and sample 11 from 33.27 to 26.49 uV, at about 0.3 uV per ms, so the extra offset decays with a time constant of some 20 ms, near that of the pseudo-resistors at vg.

| Resets on | Offset at slow, no mismatch |
|---|---|
| hold, copy and sense nodes | 14.55 uV |
| hold and copy nodes | 14.41 uV |
| hold and sense nodes | 6.40 uV |
| hold nodes | 6.50 uV |

## Cause
The copy resets are off in operation, with 0.54 V from gate to source, and the copies already follow the hold nodes through the transfer switches while PARK is high, so the two resets change neither the differential start nor the DC state. What they change is the common-mode level at which the hold nodes start, and with copies made at both overlaps that level turned into offset, about 0.5 uV for each mV at slow, and settled with a time constant of 18 ms. The cause and its fix, copies made once a period, are in `doc/failures/rrl-copy-alternation.md`.

## Fix
The copies have no reset of their own. The sense nodes keep theirs, so that every capacitor node of the loop has a DC path while EN is low. The held testbenches tie the loop's EN low, which now also joins the copies to the hold nodes.

## Copies at the first operating point
Without their resets the copies float at the first operating point of every chopping bench, because the logic's outputs start at zero there, so PI, PIB, PARK and HOLD are all low, both sense phases are high and the transfer switches are open. Three of the 20 slow samples of the offset bench then found no operating point (the `.ci/run` of commit 48ef44c), as three tt samples had before the loop had any reset on its copies. The transfer gate now has EN in series with its pull-down and a pull-up on EN, so that EN low joins the copies to the hold nodes whatever the phases.
