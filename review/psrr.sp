Intcia supply rejection at 100 Hz
.param fchop=4k ten=50u
.param amp1=2.5m freq1=50 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* normal mode
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0

.control
set wr_singlescale
set wr_vecnames

* put 10 mV of 100 Hz on the VDD pin
* The reference current and VREF come from their own sources and stay clean.
let supply = @vdd[dc]
alter @vdd[sin] = [ $&supply 10m 100 ]

save v(out) v(vref) v(inp_src) v(inn_src) v(vdd)
tran 1u 22.8m 0 1u
wrdata wave.dat v(out) v(vref) v(inp_src) v(inn_src) v(vdd)
.endc
.end
