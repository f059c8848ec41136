Intcia chop-stopped step entered from EN
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.param vos=0.2m
.include $ROOT/benches/environment.inc
.include $ROOT/review/holdstep_top.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia_offset

* chop-stopped mode from the start
vtm1 tm1_src 0 0
vtm0 tm0_src 0 {vdd}

.control
save v(out) v(vref) v(xdut.park) v(xdut.settle) v(xdut.short)
* Limit steps to 1 us, because 2 us steps ended in a failed CLK edge at slow
tran 1u 3.3m 0 1u

* release order
meas tran settle_fall when v(xdut.settle)=0.6 fall=1
meas tran park_fall when v(xdut.park)=0.6 fall=1
meas tran short_fall when v(xdut.short)=0.6 fall=1
let settle_fall_ms = settle_fall*1e3
let park_after_settle_us = (park_fall - settle_fall)*1e6
let short_after_settle_us = (short_fall - settle_fall)*1e6
echo "settle_fall_ms = $&settle_fall_ms"
echo "park_after_settle_us = $&park_after_settle_us"
echo "short_after_settle_us = $&short_after_settle_us"

* held step against Vos (Cin + Cfb)/Cfb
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
