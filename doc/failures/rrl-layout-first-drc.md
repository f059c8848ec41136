# Narrow fingers and isolated wells in the first drawn ripple-reduction loop

## Symptom
The first DRC run of the drawn ia_rrl (`signoff run signoff/ia_rrl.toml --only drc`) reported Cnt.f, Cnt.e, Gat.d, M1.a and M1.b at every 0.15 um device, nmosi.b (nBuLay enclosure of the isolated p-well's active under 1.24 um) and nmosi.d (NWell ring over nBuLay under 0.62 um) at every NMOS whose body is not VSS. After the gate connection was moved, M1.b remained on 120 markers beside the same devices.

## Cause
The row drawing placed the gate contact 0.18 um above the active and took the finger pitch as l + 0.38 um, which is what the kit's PCell draws from 0.3 um up. Under 0.3 um the PCell draws 0.3 um square contact pads on a narrow channel, so the gates lie 0.03 um farther out, the poly ends at 0.405 um and the pads' Metal1 reaches 0.28 um. The isolation ring was 1.0 um wide with nBuLay reaching only half of it, and the ring's inner edge stood 1.1 um from the tap.

## Fix
A device with a finger under 0.3 um takes a pitch of l + 0.44 um, and its gate contact sits 0.465 um above the active, joined to the PCell's poly by a short strip. Each isolated p-well lies on nBuLay that covers all but the outer 0.2 um of its 1.0 um NWell ring and reaches 1.5 um past every active, and the ring is tied to VDD at its lower left corner. DRC then reported no error and LVS matched, bodies included.
