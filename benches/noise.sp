Intcia input-referred noise at 4 kHz with the choppers held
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
vinn inn_src cm dc 0
vin inp_src inn_src dc 0 ac 1
relectp inp_src inp 51k
celectp inp_src inp 47n
relectn inn_src inn 51k
celectn inn_src inn 47n

* sampling load
cload out 0 2p

xdut inp inn out out vref iref vdd 0 held_loop

.include $ROOT/benches/held_report.inc

.control
* input-referred noise
noise v(out, vref) vin lin 1 4k 4k
setplot noise1
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
echo "note: an estimate from .noise with the choppers held; ngspice has no periodic noise analysis"
.endc
.end
