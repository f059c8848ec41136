Intcia closed-loop bandwidth with the choppers held
.param fchop=4k
.include $ROOT/benches/held_loop.inc

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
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

.control
save v(out) v(inp_src) v(inn_src)
op
ac dec 40 1 1meg
let gain = db(v(out)/(v(inp_src) - v(inn_src)))
meas ac gain_10hz_db find gain at=10
meas ac gain_100hz_db find gain at=100
meas ac gain_1khz_db find gain at=1k
let corner_db = gain_100hz_db - 3
meas ac bw_hz when gain=corner_db fall=last
echo "gain_10hz_db = $&gain_10hz_db"
echo "gain_100hz_db = $&gain_100hz_db"
echo "gain_1khz_db = $&gain_1khz_db"
echo "bw_hz = $&bw_hz"
.endc
.end
