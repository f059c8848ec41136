Intcia long chop-stopped hold
.param fchop=4k ten=50u
.param amp1=0 freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* chop-stopped from EN
vtm1 tm1_src 0 0
vtm0 tm0_src 0 {vdd}

.control
save v(out) v(vref) v(xdut.vgp) v(xdut.vgn) v(xdut.vci)
tran 1u 100m 0 1u

* held output and vg through the hold
foreach stop 5 10 30 60 100
  let from = ($stop - 1)*1e-3
  let to = $stop*1e-3
  meas tran out_avg avg v(out) from=$&from to=$&to
  meas tran ref_avg avg v(vref) from=$&from to=$&to
  meas tran vgp_avg avg v(xdut.vgp) from=$&from to=$&to
  meas tran vgn_avg avg v(xdut.vgn) from=$&from to=$&to
  meas tran vci_avg avg v(xdut.vci) from=$&from to=$&to
  let held = (out_avg - ref_avg)*1e3
  let common = ((vgp_avg + vgn_avg)/2 - vci_avg)*1e3
  let difference = (vgp_avg - vgn_avg)*1e6
  echo "held_at_{$stop}ms_mv = $&held"
  echo "vg_common_at_{$stop}ms_mv = $&common"
  echo "vg_difference_at_{$stop}ms_uv = $&difference"
end
.endc
.end
