Intcia walk through every test-mode transition
* Written by review/walk_deck.py
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* modes 00 01 00 10 00 11 01 10 01 11 10 11 00, 10 ms each from EN
vtm1 tm1_src 0 pwl(0 0 10.050m 0 10.051m 0 20.050m 0 20.051m 0 30.050m 0 30.051m {vdd} 40.050m {vdd} 40.051m 0 50.050m 0 50.051m {vdd} 60.050m {vdd} 60.051m 0 70.050m 0 70.051m {vdd} 80.050m {vdd} 80.051m 0 90.050m 0 90.051m {vdd} 100.050m {vdd} 100.051m {vdd} 110.050m {vdd} 110.051m {vdd} 120.050m {vdd} 120.051m 0)
vtm0 tm0_src 0 pwl(0 0 10.050m 0 10.051m {vdd} 20.050m {vdd} 20.051m 0 30.050m 0 30.051m 0 40.050m 0 40.051m 0 50.050m 0 50.051m {vdd} 60.050m {vdd} 60.051m {vdd} 70.050m {vdd} 70.051m 0 80.050m 0 80.051m {vdd} 90.050m {vdd} 90.051m {vdd} 100.050m {vdd} 100.051m 0 110.050m 0 110.051m {vdd} 120.050m {vdd} 120.051m 0)

.control
save v(out) v(vref)
tran 1u 130.050m 0 1u

* output at the end of each dwell, over its last four chopping periods
meas tran out00 avg v(out) from=9.050m to=10.050m
meas tran ref00 avg v(vref) from=9.050m to=10.050m
let visit00 = (out00 - ref00)*1e3
echo "visit00_tm00_mv = $&visit00"
meas tran out01 avg v(out) from=19.050m to=20.050m
meas tran ref01 avg v(vref) from=19.050m to=20.050m
let visit01 = (out01 - ref01)*1e3
echo "visit01_tm01_mv = $&visit01"
meas tran out02 avg v(out) from=29.050m to=30.050m
meas tran ref02 avg v(vref) from=29.050m to=30.050m
let visit02 = (out02 - ref02)*1e3
echo "visit02_tm00_mv = $&visit02"
meas tran out03 avg v(out) from=39.050m to=40.050m
meas tran ref03 avg v(vref) from=39.050m to=40.050m
let visit03 = (out03 - ref03)*1e3
echo "visit03_tm10_mv = $&visit03"
meas tran out04 avg v(out) from=49.050m to=50.050m
meas tran ref04 avg v(vref) from=49.050m to=50.050m
let visit04 = (out04 - ref04)*1e3
echo "visit04_tm00_mv = $&visit04"
meas tran out05 avg v(out) from=59.050m to=60.050m
meas tran ref05 avg v(vref) from=59.050m to=60.050m
let visit05 = (out05 - ref05)*1e3
echo "visit05_tm11_mv = $&visit05"
meas tran out06 avg v(out) from=69.050m to=70.050m
meas tran ref06 avg v(vref) from=69.050m to=70.050m
let visit06 = (out06 - ref06)*1e3
echo "visit06_tm01_mv = $&visit06"
meas tran out07 avg v(out) from=79.050m to=80.050m
meas tran ref07 avg v(vref) from=79.050m to=80.050m
let visit07 = (out07 - ref07)*1e3
echo "visit07_tm10_mv = $&visit07"
meas tran out08 avg v(out) from=89.050m to=90.050m
meas tran ref08 avg v(vref) from=89.050m to=90.050m
let visit08 = (out08 - ref08)*1e3
echo "visit08_tm01_mv = $&visit08"
meas tran out09 avg v(out) from=99.050m to=100.050m
meas tran ref09 avg v(vref) from=99.050m to=100.050m
let visit09 = (out09 - ref09)*1e3
echo "visit09_tm11_mv = $&visit09"
meas tran out10 avg v(out) from=109.050m to=110.050m
meas tran ref10 avg v(vref) from=109.050m to=110.050m
let visit10 = (out10 - ref10)*1e3
echo "visit10_tm10_mv = $&visit10"
meas tran out11 avg v(out) from=119.050m to=120.050m
meas tran ref11 avg v(vref) from=119.050m to=120.050m
let visit11 = (out11 - ref11)*1e3
echo "visit11_tm11_mv = $&visit11"
meas tran out12 avg v(out) from=129.050m to=130.050m
meas tran ref12 avg v(vref) from=129.050m to=130.050m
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
