Intcia test step from EN, in test-step mode from the start
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* test-step mode from the start, with no electrode signal
* The step starts when ACQUIRE ends, at about 8.8 ms, and falls 8 ms later;
* the low plateau after that edge ends at about 22.05 ms.
vtm1 tm1_src 0 {vdd}
vtm0 tm0_src 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(xdut.step)
* Limit steps to 1 us, because 2 us steps ended in a failed CLK edge at slow
tran 1u 22.5m 0 1u
wrdata wave.dat v(out) v(vref) v(xdut.step)
.endc
.end
