Intcia held operating point for the nodeset of the held testbenches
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

.control
op
set width=200
print all > opall.txt
.endc

.end
