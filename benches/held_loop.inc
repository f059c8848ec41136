* Intcia loop with the choppers held

* The servo (eservo, lservo) is a bench fixture and never part of the IP. Cfb
* blocks DC, so it sets the operating point through 1e20 H, which puts its
* double integrator with Cfb far below 1 mHz. A gain of 1000 left every
* operating-point method failing on the pseudo-resistor chains, so the servo
* has a gain of 1 around the level of vgp, which it senses without loading.
* OUT then settles at VREF plus the held offset.
.subckt held_loop INP INN OTAOUT OUT VREF IREF VDD VSS

* hold every chopper straight, enabled and released
xbias IREF VDD VBP VBN VCP VCN VB2 IREP VCI VGP VGN VPR VCF VDD VSS ia_bias
xclock VSS VDD VDD VSS VSS VSS VSS VSS VSS CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB HOLD ACQUIRE VDD VSS ia_clock

* signal path, loop broken between OTAOUT and OUT by the bench
xinput INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS ia_input
xfeedback OUT VREF PV PVB PARK SETTLE VCI VPR VCF VGP VGN VDD VSS ia_feedback
xota VGP VGN OTAOUT PI PIB VBP VBN VCP VCN VB2 IREP VDD FOLDP FOLDN VDD VSS ia_ota

* ripple-reduction loop at zero correction
* Its own EN is tied low, which holds the hold and sense nodes at VREF and
* joins the copies to them. Its HOLD is low, so that gm3 and its returns load
* the folding nodes and add their noise there as in normal mode.
xrrl OUT VREF PI PIB PARK VSS ACQUIRE VSS VBP VBN FOLDP FOLDN VDD VSS ia_rrl

* bench servo fixture
bservo servo VSS v = v(VGP) + v(OUT) - v(VREF)
lservo servo VGN 1e20

.ends held_loop
