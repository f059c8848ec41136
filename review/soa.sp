Intcia terminal voltages against the kit's limits
.param fchop=4k ten=50u
.param amp1=2.5m freq1=100 amp2=0 freq2=150
.param SWSOA=1
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* normal, then test-step from 4 ms
vtm1 tm1_src 0 pwl(0 0 4m 0 4.001m {vdd})
vtm0 tm0_src 0 pwl(0 0 4m 0 4.001m {vdd})

* The kit's models print a line for every terminal pair past its limit once
* SWSOA is set, also for Newton iterates that are never accepted, so the
* review target counts those lines, and the post script reads the extremes of
* the capacitively coupled and internal nodes from the waveforms.
.control
save v(out) v(xdut.vgp) v(xdut.vgn) v(xdut.vci) v(xdut.xinput.cin_p) v(xdut.xinput.cin_n) v(xdut.xinput.tee_p) v(xdut.xinput.tee_n) v(xdut.xinput.inp_sw) v(xdut.xinput.inn_sw) v(xdut.xfeedback.plate_p) v(xdut.xfeedback.plate_n) v(xdut.xota.comp) v(xdut.xota.stage1) v(xdut.foldp) v(xdut.foldn) v(xdut.xota.casc_o) v(xdut.xota.casc_d) v(xdut.xota.top_o) v(xdut.xota.top_d) v(xdut.xota.tail) v(xdut.xclock.straight_ramp) v(xdut.xclock.crossed_ramp)
tran 1u 8m 0 1u
set wr_singlescale
set wr_vecnames
wrdata nodes.dat v(out) v(xdut.vgp) v(xdut.vgn) v(xdut.vci) v(xdut.xinput.cin_p) v(xdut.xinput.cin_n) v(xdut.xinput.tee_p) v(xdut.xinput.tee_n) v(xdut.xinput.inp_sw) v(xdut.xinput.inn_sw) v(xdut.xfeedback.plate_p) v(xdut.xfeedback.plate_n) v(xdut.xota.comp) v(xdut.xota.stage1) v(xdut.foldp) v(xdut.foldn) v(xdut.xota.casc_o) v(xdut.xota.casc_d) v(xdut.xota.top_o) v(xdut.xota.top_d) v(xdut.xota.tail) v(xdut.xclock.straight_ramp) v(xdut.xclock.crossed_ramp)
.endc
.end
