* Intcia bench top with a known OTA offset

* This copy of the top level exists only in this testbench. The source vos in
* series with the OTA input stands for the offset of the input pair.
.include $ROOT/cells/intcia.sp

.subckt intcia_offset INP INN OUT VREF IREF CLK EN TM1 TM0 VDD VSS
xbias IREF EN VBP VBN VCP VCN VB2 IREP VCI VGP VGN VPR VCF VDD VSS ia_bias
xclock CLK EN HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB HOLD ACQUIRE VDD VSS ia_clock
xinput INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS ia_input
xfeedback OUT VREF PV PVB PARK SETTLE VCI VPR VCF VGP VGN VDD VSS ia_feedback
vos VGP vgp_ota {vos}
xota vgp_ota VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP EN FOLDP FOLDN VDD VSS ia_ota
xrrl OUT VREF PI PIB PARK HOLD ACQUIRE EN VBP VBN FOLDP FOLDN VDD VSS ia_rrl
xlogic CLKB EN TM1 TM0 HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED ia_logic
.ends intcia_offset
