Intcia common-mode rejection at 50 Hz and input impedance at 100 Hz
.param fchop=4k ten=50u
.param amp1=2.5m freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* normal mode
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0

.control
set wr_singlescale
set wr_vecnames

* put 0.1 V of 50 Hz on both electrodes
alter @vinp2[sin] = [ 0 0.1 50 ]
alter @vinn2[sin] = [ 0 0.1 50 ]

save v(out) v(vref) v(inp_src) v(inn_src) v(inp_mid) v(cm) v(inp) v(inn) i(vinp1)
tran 1u 22.8m 0 1u
wrdata wave.dat v(out) v(vref) v(inp_src) v(inn_src) v(inp_mid) v(cm) v(inp) v(inn) i(vinp1)
.endc
.end
