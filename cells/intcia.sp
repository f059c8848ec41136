* Intcia top level

.subckt intcia INP INN OUT VREF IREF CLK EN TM1 TM0 VDD VSS

* bias and phases
xbias IREF EN VBP VBN VCP VCN VB2 IREP VCI VDD VSS ia_bias
xclock CLK EN HOLDD SHORTD SETTLED PARKD STEPD STEPBD CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB VDD VSS ia_clock

* signal path
xinput INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS ia_input
xfeedback OUT VREF PV PVB PARK SETTLE VCI VGP VGN VDD VSS ia_feedback
xota VGP VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP VDD VSS ia_ota

* control logic
LOGIC_SNIPPET

.ends intcia
