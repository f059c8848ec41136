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
* SWSOA is set, and the review target counts those lines in the log.
.control
save v(out)
tran 1u 8m 0 1u
meas tran out_max max v(out)
meas tran out_min min v(out)
echo "out_max_v = $&out_max"
echo "out_min_v = $&out_min"
.endc
.end
