Intcia start-up from enable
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
save v(out) v(vref) v(inp_src) v(inn_src)
* Limit steps to 1 us, because 2 us steps ended in a failed CLK edge at slow
tran 1u 18.8m 0 1u
wrdata wave.dat v(out) v(vref) v(inp_src) v(inn_src)
.endc
.end
