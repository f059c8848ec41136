# Tap strips of the drawn core without enough contacts

## Symptom
The first DRC run of the drawn OTA core (`signoff run signoff/ia_ota.toml --only drc`) reported LU.d and LU.d1 on every tap strip: the tie Activ reached more than 6 um beyond its contact. After contacts were added along the strips, the same run reported M1.d on 396 of the new Metal1 pads.

## Cause
Each row's tap runs under the whole row, and the source and drain stubs cross it on Metal1 on their way to the routing channel below. The tap was therefore contacted only at its left end. The first added contacts had 0.29 um square pads, which hold 0.084 um2 of Metal1 against the kit's minimum of 0.09 um2.

## Fix
The layout script places a contact wherever the tap is clear of the crossing stubs, at least every 4 um, and joins the contacts on Metal2 along the tap, where the rows carry no other Metal2. The pads are 0.32 um square. The pair's guard ring is contacted the same way on its top and bottom sides. DRC then reported no error.
