Intcia steady chopper ripple with the ripple-reduction loop
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

* Worst equivalent OTA offset of each corner
* The figures are the worst of 20 mismatch samples at the held operating
* point on the schematic, the held amplifier offset plus the vg difference
* (make review-vg): 0.77 mV at tt, 0.60 at slow, 1.14 at fast and 0.82 at
* cold. The corner is told apart by its supply and temperature.
.param vos_tt=0.77m vos_slow=0.60m vos_fast=1.14m vos_cold=0.82m

* bench copy of the top level with the offset in series with the OTA input
.subckt intcia_ripple INP INN OUT VREF IREF CLK EN TM1 TM0 VDD VSS
xbias IREF EN VBP VBN VCP VCN VB2 IREP VCI VGP VGN VPR VCF VDD VSS ia_bias
xclock CLK EN HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB HOLD ACQUIRE VDD VSS ia_clock
xinput INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS ia_input
xfeedback OUT VREF PV PVB PARK SETTLE VCI VPR VCF VGP VGN VDD VSS ia_feedback
bvos VGP vgp_ota v = temper > 50 ? vos_slow : (temper > 13.5 ? vos_tt : (vdd > 1.2 ? vos_fast : vos_cold))
xota vgp_ota VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP EN FOLDP FOLDN VDD VSS ia_ota
xrrl OUT VREF PI PIB PARK HOLD ACQUIRE EN VBP VBN FOLDP FOLDN VDD VSS ia_rrl
xlogic CLKB EN TM1 TM0 HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED ia_logic
.ends intcia_ripple

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia_ripple

* normal mode, electrodes at rest
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(xdut.vgp) v(xdut.vgp_ota)
* Limit steps to 1 us, because 2 us steps ended in a failed CLK edge at slow
tran 1u 14m 0 1u
let offset = v(xdut.vgp) - v(xdut.vgp_ota)
meas tran vos_volts avg offset from=1m to=2m
let vos_mv = vos_volts * 1e3
echo "vos_mv = $&vos_mv"
wrdata wave.dat v(out) v(vref)
.endc
.end
