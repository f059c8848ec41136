Intcia amplifier input level with the choppers held and no servo
.param fchop=4k

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
vrefsrc vref_src 0 {vdd/2}
rvref vref_src vref 1k

* electrodes at rest
vcm cm 0 {vdd/2}
relectp cm inp 51k
relectn cm inn 51k

* choppers held straight, enabled and released, loop closed only through Cfb
xbias iref vdd vbp vbn vcp vcn vb2 irep vci vdd 0 ia_bias
xclock 0 vdd vdd 0 0 0 0 0 clkb pv pvb pi pib short settle park step stepb vdd 0 ia_clock
xinput inp inn vref pv pvb short step stepb vgp vgn vdd 0 ia_input
xfeedback out vref pv pvb park settle vci vgp vgn vdd 0 ia_feedback
xota vgp vgn out pi pib vbp vbn vcp vcn vb2 irep vdd vdd 0 ia_ota
cload out 0 2p

.control
op
let common_mv = ((v(vgp) + v(vgn))/2 - v(vci))*1e3
let difference_uv = (v(vgp) - v(vgn))*1e6
let difference_abs_uv = abs(difference_uv)
echo "vci_v = $&v(vci)"
echo "vg_common_mv = $&common_mv"
echo "vg_difference_uv = $&difference_uv"
echo "vg_difference_abs_uv = $&difference_abs_uv"
echo "out_v = $&v(out)"
.endc
.end
