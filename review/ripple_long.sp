Intcia steady chopper ripple with a known OTA offset
.param fchop=4k ten=50u
.param amp1=2.5m freq1=100 amp2=0 freq2=150
.param vos=0.42m
.include $ROOT/benches/environment.inc
.include $ROOT/review/holdstep_top.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia_offset

* normal mode
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(inp_src) v(inn_src)
* Run past five pseudo-resistor time constants at cold, where they are longest
tran 1u 100m 0 1u
wrdata wave.dat v(out) v(vref) v(inp_src) v(inn_src)
.endc
.end
