Intcia OTA open-loop gain with the choppers held

* supplies and the bias generator at its 100 nA reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
ven en 0 {vdd}
xbias iref en vbp vbn vcp vcn vb2 irep vci vgp vgn vpr vcf vdd 0 ia_bias

* choppers held straight
vpi pi 0 {vdd}
vpib pib 0 0

* The output is servoed to mid-supply through a pole near 0.2 nHz, so the
* operating point is the closed loop's and every AC frequency sees the open loop.
vmid mid 0 {vdd/2}
eerror error 0 mid out 100
rservo error servo 1g
cservo servo 0 1
* The servo's reach is bounded to 0.1 V, because unbounded it also found a
* solution with vgp tens of volts below VSS and OUT at the rail (fast corner).
bgp vgp_dc vci v = 0.1*tanh(v(servo)/0.1)
vac vgp vgp_dc dc 0 ac 1
vgn vgn vci dc 0

* sampling load
cload out 0 2p

* Start Newton with the servo at rest, because the unbounded servo also has
* solutions with OUT at a rail and the pair's gate volts away.
.nodeset v(out)={vdd/2} v(servo)=0 v(error)=0

xdut vgp vgn out pi pib vbp vbn vcp vcn vb2 irep en foldp foldn vdd 0 ia_ota

.control
op
let out_dc = v(out)
echo "out_v = $&out_dc"

* input offset that the servo holds at vgp
let offset_mv = 1e3 * (v(vgp_dc) - v(vci))
let offset_abs_mv = abs(offset_mv)
echo "offset_signed_mv = $&offset_mv"
echo "offset_mv = $&offset_abs_mv"
ac dec 20 1 100meg
let gain = mag(v(out))
let gain_db = db(v(out))
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain=1 fall=1
meas ac phase_ugf find vp(out) when gain=1 fall=1
let ugf_mhz = ugf / 1e6
let phase_ugf_deg = phase_ugf * 57.29578
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_ugf_deg = $&phase_ugf_deg"
.endc
.end
