Intcia vg difference at the held operating point
.param fchop=4k side=1

* A bench servo holds OUT at VREF through one amplifier input, far below
* 1 mHz, and leaves the other input balanced by its own pseudo-resistor chain
* alone. Run it with side=1 (VGP free) and side=0 (VGN free) for the same
* sample, and take the difference of the two printed chain drops.
.subckt vg_hold INP INN OUT VREF IREF VDD VSS
xbias IREF VDD VBP VBN VCP VCN VB2 IREP VCI VGP VGN VPR VCF VDD VSS ia_bias
xclock VSS VDD VDD VSS VSS VSS VSS VSS VSS CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB HOLD ACQUIRE VDD VSS ia_clock
xinput INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS ia_input
xfeedback OUT VREF PV PVB PARK SETTLE VCI VPR VCF VGP VGN VDD VSS ia_feedback

* amplifier and bench servo fixture, with the free side first
* The servo with its sign as in the held loop found a rail solution when it
* drove VGP, so the amplifier inputs are swapped instead.
.if (side > 0.5)
xota VGP VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP VDD FOLDP FOLDN VDD VSS ia_ota
bservo servo VSS v = v(VGP) + v(OUT) - v(VREF)
lservo servo VGN 1e20
.else
xota VGN VGP OUT PI PIB VBP VBN VCP VCN VB2 IREP VDD FOLDP FOLDN VDD VSS ia_ota
bservo servo VSS v = v(VGN) + v(OUT) - v(VREF)
lservo servo VGP 1e20
.endif
.ends vg_hold

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
vrefsrc vref_src 0 {vdd/2}
rvref vref_src vref 1k

* electrodes at mid-supply
vcm cm 0 {vdd/2}
relectp cm inp 51k
relectn cm inn 51k

xdut inp inn out vref iref vdd 0 vg_hold

* start Newton from the held operating point
* The three nodesets on HOLD, ACQUIRE and VCI alone lost six of 160 draws and
* left one at tt with VCI at -0.54 V. The held nodeset names the nets of this
* bench too, and only HOLD and ACQUIRE are missing from it.
.include $ROOT/benches/held_nodeset.inc
.nodeset v(xdut.hold)={vdd} v(xdut.acquire)=0

* free side, read by the control section
vside side_flag 0 {side}

.control
* solve and read the free side
op
let drop = v(xdut.vgp) - v(xdut.vcf)
if v(side_flag) < 0.5
  let drop = v(xdut.vgn) - v(xdut.vcf)
end
let vg_common = (v(xdut.vgp) + v(xdut.vgn))/2 - v(xdut.vci)
let vg_common_mv = vg_common*1e3
let drop_mv = drop*1e3
let ota_offset_uv = (v(out) - v(vref))*1e6
let vci_v = v(xdut.vci)
echo "vci_v = $&vci_v"
echo "vg_common_mv = $&vg_common_mv"
echo "drop_mv = $&drop_mv"
echo "ota_offset_uv = $&ota_offset_uv"
.endc
.end
