Intcia closed-loop bandwidth with the choppers held
.param fchop=4k
.include $ROOT/benches/held_loop.inc

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
vrefsrc vref_src 0 {vdd/2}
rvref vref_src vref 1k

* differential electrode source and models
vcm cm 0 {vdd/2}
vinp inp_src cm dc 0 ac 0.5
vinn inn_src cm dc 0 ac -0.5
relectp inp_src inp 51k
celectp inp_src inp 47n
relectn inn_src inn 51k
celectn inn_src inn 47n

* sampling load
cload out 0 2p

xdut inp inn out out vref iref vdd 0 held_loop

.include $ROOT/benches/held_report.inc

.control
set wr_singlescale
set wr_vecnames
wrdata closed.dat closed
let corner_db = gain_100hz_db - 3
meas ac bw_hz when closed=corner_db fall=last
echo "bw_hz = $&bw_hz"
.endc
.end
