Intcia walk through every test-mode transition
* Written by review/walk_deck.py
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* modes 00 01 00 10 00 11 01 10 01 11 10 11 00, 4 ms each from EN
vtm1 tm1_src 0 pwl(0 0 4.050m 0 4.051m 0 8.050m 0 8.051m 0 12.050m 0 12.051m {vdd} 16.050m {vdd} 16.051m 0 20.050m 0 20.051m {vdd} 24.050m {vdd} 24.051m 0 28.050m 0 28.051m {vdd} 32.050m {vdd} 32.051m 0 36.050m 0 36.051m {vdd} 40.050m {vdd} 40.051m {vdd} 44.050m {vdd} 44.051m {vdd} 48.050m {vdd} 48.051m 0)
vtm0 tm0_src 0 pwl(0 0 4.050m 0 4.051m {vdd} 8.050m {vdd} 8.051m 0 12.050m 0 12.051m 0 16.050m 0 16.051m 0 20.050m 0 20.051m {vdd} 24.050m {vdd} 24.051m {vdd} 28.050m {vdd} 28.051m 0 32.050m 0 32.051m {vdd} 36.050m {vdd} 36.051m {vdd} 40.050m {vdd} 40.051m 0 44.050m 0 44.051m {vdd} 48.050m {vdd} 48.051m 0)

.control
save v(out) v(vref)
tran 1u 52.050m 0 1u

* output at the end of each dwell, over its last four chopping periods
meas tran out00 avg v(out) from=3.050m to=4.050m
meas tran ref00 avg v(vref) from=3.050m to=4.050m
let visit00 = (out00 - ref00)*1e3
echo "visit00_tm00_mv = $&visit00"
meas tran out01 avg v(out) from=7.050m to=8.050m
meas tran ref01 avg v(vref) from=7.050m to=8.050m
let visit01 = (out01 - ref01)*1e3
echo "visit01_tm01_mv = $&visit01"
meas tran out02 avg v(out) from=11.050m to=12.050m
meas tran ref02 avg v(vref) from=11.050m to=12.050m
let visit02 = (out02 - ref02)*1e3
echo "visit02_tm00_mv = $&visit02"
meas tran out03 avg v(out) from=15.050m to=16.050m
meas tran ref03 avg v(vref) from=15.050m to=16.050m
let visit03 = (out03 - ref03)*1e3
echo "visit03_tm10_mv = $&visit03"
meas tran out04 avg v(out) from=19.050m to=20.050m
meas tran ref04 avg v(vref) from=19.050m to=20.050m
let visit04 = (out04 - ref04)*1e3
echo "visit04_tm00_mv = $&visit04"
meas tran out05 avg v(out) from=23.050m to=24.050m
meas tran ref05 avg v(vref) from=23.050m to=24.050m
let visit05 = (out05 - ref05)*1e3
echo "visit05_tm11_mv = $&visit05"
meas tran out06 avg v(out) from=27.050m to=28.050m
meas tran ref06 avg v(vref) from=27.050m to=28.050m
let visit06 = (out06 - ref06)*1e3
echo "visit06_tm01_mv = $&visit06"
meas tran out07 avg v(out) from=31.050m to=32.050m
meas tran ref07 avg v(vref) from=31.050m to=32.050m
let visit07 = (out07 - ref07)*1e3
echo "visit07_tm10_mv = $&visit07"
meas tran out08 avg v(out) from=35.050m to=36.050m
meas tran ref08 avg v(vref) from=35.050m to=36.050m
let visit08 = (out08 - ref08)*1e3
echo "visit08_tm01_mv = $&visit08"
meas tran out09 avg v(out) from=39.050m to=40.050m
meas tran ref09 avg v(vref) from=39.050m to=40.050m
let visit09 = (out09 - ref09)*1e3
echo "visit09_tm11_mv = $&visit09"
meas tran out10 avg v(out) from=43.050m to=44.050m
meas tran ref10 avg v(vref) from=43.050m to=44.050m
let visit10 = (out10 - ref10)*1e3
echo "visit10_tm10_mv = $&visit10"
meas tran out11 avg v(out) from=47.050m to=48.050m
meas tran ref11 avg v(vref) from=47.050m to=48.050m
let visit11 = (out11 - ref11)*1e3
echo "visit11_tm11_mv = $&visit11"
meas tran out12 avg v(out) from=51.050m to=52.050m
meas tran ref12 avg v(vref) from=51.050m to=52.050m
let visit12 = (out12 - ref12)*1e3
echo "visit12_tm00_mv = $&visit12"

* spread of the visits of each mode
let visits00 = vector(4)
let visits00[0] = visit00
let visits00[1] = visit02
let visits00[2] = visit04
let visits00[3] = visit12
let spread00 = vecmax(visits00) - vecmin(visits00)
echo "spread_tm00_mv = $&spread00"
let visits01 = vector(3)
let visits01[0] = visit01
let visits01[1] = visit06
let visits01[2] = visit08
let spread01 = vecmax(visits01) - vecmin(visits01)
echo "spread_tm01_mv = $&spread01"
let visits10 = vector(3)
let visits10[0] = visit03
let visits10[1] = visit07
let visits10[2] = visit10
let spread10 = vecmax(visits10) - vecmin(visits10)
echo "spread_tm10_mv = $&spread10"
let visits11 = vector(3)
let visits11[0] = visit05
let visits11[1] = visit09
let visits11[2] = visit11
let spread11 = vecmax(visits11) - vecmin(visits11)
echo "spread_tm11_mv = $&spread11"
.endc
.end
