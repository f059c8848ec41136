Intcia vg level while chopping
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* normal mode, inputs at rest
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0

.control
save v(xdut.vgp) v(xdut.vgn) v(xdut.vci) v(xdut.vcf)
* Limit steps to 1 us, because 2 us steps ended in a failed CLK edge at slow
tran 1u 3.8m 0 1u

* average over four whole chopping periods after the release
let vg_common = (v(xdut.vgp) + v(xdut.vgn))/2 - v(xdut.vci)
let vg_diff = v(xdut.vgp) - v(xdut.vgn)
let vcf_offset = v(xdut.vcf) - v(xdut.vci)
meas tran vg_common_avg avg vg_common from=2.75m to=3.75m
meas tran vg_diff_avg avg vg_diff from=2.75m to=3.75m
meas tran vci_avg avg v(xdut.vci) from=2.75m to=3.75m
meas tran vcf_offset_avg avg vcf_offset from=2.75m to=3.75m
meas tran vg_diff_early avg vg_diff from=1.75m to=2.75m
let vg_common_mv = vg_common_avg*1e3
let vg_diff_mv = vg_diff_avg*1e3
let vg_diff_early_mv = vg_diff_early*1e3
let vcf_offset_mv = vcf_offset_avg*1e3
echo "vci_v = $&vci_avg"
echo "vg_common_mv = $&vg_common_mv"
echo "vg_diff_mv = $&vg_diff_mv"
echo "vg_diff_early_mv = $&vg_diff_early_mv"
echo "vcf_offset_mv = $&vcf_offset_mv"
.endc
.end
