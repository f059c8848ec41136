Intcia loop gain with the choppers held
.param fchop=4k
.include $ROOT/benches/held_loop.inc

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
vrefsrc vref_src 0 {vdd/2}
rvref vref_src vref 1k

* electrodes, driven only for the closed-loop gain
vcm cm 0 {vdd/2}
vinp inp_src cm dc 0 ac 0.5
vinn inn_src cm dc 0 ac -0.5
relectp inp_src inp 51k
celectp inp_src inp 47n
relectn inn_src inn 51k
celectn inn_src inn 47n

* Tian probe at the output, then the 2 pF load
vprobe otaout out dc 0 ac 0
iprobe 0 out dc 0 ac 0
cload out 0 2p

xdut inp inn otaout out vref iref vdd 0 held_loop

.include $ROOT/benches/held_report.inc

.control
* electrodes at rest for the probe
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 100meg
let tv = -v(otaout)/v(out)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg
let ti = -i(vprobe)/(1 + i(vprobe))

* combine the two injections, the voltage one being the second AC run
let loopgain = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let mag = db(loopgain)
let ph = 57.29578*cph(loopgain)
meas ac dc_loop_db find mag at=10
meas ac unity_hz when mag=0 fall=last
meas ac phase_at_unity find ph when mag=0 fall=last
let pm = 180 + phase_at_unity
echo "pm_deg = $&pm"
echo "unity_hz = $&unity_hz"
echo "dc_loop_db = $&dc_loop_db"
set wr_singlescale
set wr_vecnames
wrdata loop.dat mag ph

* count unity crossings
let crossings = 0
let k = 1
while k < length(mag)
  if mag[k]*mag[k-1] < 0
    let crossings = crossings + 1
  end
  let k = k + 1
end
echo "unity_crossings = $&crossings"

.endc
.end
