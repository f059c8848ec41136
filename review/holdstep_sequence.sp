Intcia chop-stopped step entered through normal and test-step modes
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.param vos=0.2m
.include $ROOT/benches/environment.inc
.include $ROOT/review/holdstep_top.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia_offset

* TM 00 until 2.75 ms, 11 until 6 ms, then 01
vtm1 tm1_src 0 pwl(0 0 2.75m 0 2.751m {vdd} 6m {vdd} 6.001m 0)
vtm0 tm0_src 0 pwl(0 0 2.75m 0 2.751m {vdd})

.control
save v(out) v(vref) v(xdut.park)
* Limit steps to 1 us, because 2 us steps ended in a failed CLK edge at slow
tran 1u 9.8m 0 1u

* last release and the held step after it
meas tran park_fall when v(xdut.park)=0.6 fall=last
let release_ms = park_fall*1e3
echo "release_ms = $&release_ms"
let held_from = park_fall + 0.25m
let held_to = park_fall + 0.5m
meas tran out_held avg v(out) from=$&held_from to=$&held_to
meas tran ref_held avg v(vref) from=$&held_from to=$&held_to
let step_mv = (out_held - ref_held)*1e3
let vos_v = @v.xdut.vos[dc]
let step_over_101vos = (out_held - ref_held)/(-101*vos_v)
echo "step_mv = $&step_mv"
echo "step_over_101vos = $&step_over_101vos"
.endc
.end
