* Intcia top level

.subckt intcia INP INN OUT VREF IREF CLK EN TM1 TM0 VDD VSS

* bias and phases
xbias IREF EN VBP VBN VCP VCN VB2 IREP VCI VGP VGN VPR VCF VDD VSS ia_bias
xclock CLK EN HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB HOLD ACQUIRE VDD VSS ia_clock

* signal path
xinput INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS ia_input
xfeedback OUT VREF PV PVB PARK SETTLE VCI VPR VCF VGP VGN VDD VSS ia_feedback
xota VGP VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP EN FOLDP FOLDN VDD VSS ia_ota

* ripple-reduction loop
xrrl OUT VREF PI PIB PARK HOLD ACQUIRE EN VBP VBN FOLDP FOLDN VDD VSS ia_rrl

* control logic
xlogic CLKB EN TM1 TM0 HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED ia_logic

.ends intcia

* Control logic in co-simulation
* The logic runs in Icarus through d_cosim, and the bridges stand only
* between it and the clock cell, whose buffers drive every switch gate.
.subckt ia_logic CLKB EN TM1 TM0 HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED
aclock_in [CLKB EN TM1 TM0] [clock_d enable_d tm1_d tm0_d] ctrl_in
actrl [clock_d enable_d tm1_d tm0_d] [hold_d short_d settle_d park_d step_d stepb_d acquire_d] ctrl_logic
actrl_out [hold_d short_d settle_d park_d step_d stepb_d acquire_d] [HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED] ctrl_out

* A bridge input between its two thresholds reads as unknown, and Icarus
* takes 0 to x and x to 1 as two rising edges. Both thresholds therefore sit
* at mid-supply, so that every CLKB edge is exactly one clock edge.
* The input delays are 1 ps in place of the 1 ns default. With 1 ns, a slow
* transient stopped 30 ns into a falling CLK edge, because d_cosim cannot
* take back a time step once Icarus has run.
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ia_ctrl.vvp"]
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.ends ia_logic
