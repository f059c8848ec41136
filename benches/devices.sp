Intcia saturation margins of the first stage with the choppers held
.param fchop=4k
.include $ROOT/benches/held_loop.inc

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
celectp cm inp 47n
relectn cm inn 51k
celectn cm inn 47n

* sampling load
cload out 0 2p

xdut inp inn out out vref iref vdd 0 held_loop

.include $ROOT/benches/held_nodeset.inc

* device copies, a bench fixture
* The extracted core renumbers its devices, so their own Vdsat cannot be read.
* Each copy has the size of one first-stage device and sits at its terminal
* voltages through ideal sources, which draw nothing from the circuit. Its
* current, Vds and Vdsat are therefore those of the device it copies.

btail_d tail_d 0 v=v(xdut.xota.tail)
btail_g tail_g 0 v=v(xdut.vbp)
btail_s tail_s 0 v=v(vdd)
btail_b tail_b 0 v=v(vdd)
xtail tail_d tail_g tail_s tail_b sg13_lv_pmos w=24u l=4u ng=24
bpair_p_d pair_p_d 0 v=v(xdut.foldp)
bpair_p_g pair_p_g 0 v=v(xdut.vgp)
bpair_p_s pair_p_s 0 v=v(xdut.xota.tail)
bpair_p_b pair_p_b 0 v=v(xdut.xota.tail)
xpair_p pair_p_d pair_p_g pair_p_s pair_p_b sg13_lv_pmos w=30u l=3u ng=3
bpair_n_d pair_n_d 0 v=v(xdut.foldn)
bpair_n_g pair_n_g 0 v=v(xdut.vgn)
bpair_n_s pair_n_s 0 v=v(xdut.xota.tail)
bpair_n_b pair_n_b 0 v=v(xdut.xota.tail)
xpair_n pair_n_d pair_n_g pair_n_s pair_n_b sg13_lv_pmos w=30u l=3u ng=3
bsink_p_d sink_p_d 0 v=v(xdut.foldp)
bsink_p_g sink_p_g 0 v=v(xdut.vbn)
bsink_p_s sink_p_s 0 v=v(0)
bsink_p_b sink_p_b 0 v=v(0)
xsink_p sink_p_d sink_p_g sink_p_s sink_p_b sg13_lv_nmos w=6.02u l=40u ng=14
bsink_n_d sink_n_d 0 v=v(xdut.foldn)
bsink_n_g sink_n_g 0 v=v(xdut.vbn)
bsink_n_s sink_n_s 0 v=v(0)
bsink_n_b sink_n_b 0 v=v(0)
xsink_n sink_n_d sink_n_g sink_n_s sink_n_b sg13_lv_nmos w=6.02u l=40u ng=14
bncasc_d_d ncasc_d_d 0 v=v(xdut.xota.diode)
bncasc_d_g ncasc_d_g 0 v=v(xdut.vcn)
bncasc_d_s ncasc_d_s 0 v=v(xdut.xota.casc_d)
bncasc_d_b ncasc_d_b 0 v=v(0)
xncasc_d ncasc_d_d ncasc_d_g ncasc_d_s ncasc_d_b sg13_lv_nmos w=16u l=12u ng=2
bncasc_o_d ncasc_o_d 0 v=v(xdut.xota.stage1)
bncasc_o_g ncasc_o_g 0 v=v(xdut.vcn)
bncasc_o_s ncasc_o_s 0 v=v(xdut.xota.casc_o)
bncasc_o_b ncasc_o_b 0 v=v(0)
xncasc_o ncasc_o_d ncasc_o_g ncasc_o_s ncasc_o_b sg13_lv_nmos w=16u l=12u ng=2
bpcasc_d_d pcasc_d_d 0 v=v(xdut.xota.diode)
bpcasc_d_g pcasc_d_g 0 v=v(xdut.vcp)
bpcasc_d_s pcasc_d_s 0 v=v(xdut.xota.top_d)
bpcasc_d_b pcasc_d_b 0 v=v(vdd)
xpcasc_d pcasc_d_d pcasc_d_g pcasc_d_s pcasc_d_b sg13_lv_pmos w=12u l=6u ng=2
bpcasc_o_d pcasc_o_d 0 v=v(xdut.xota.stage1)
bpcasc_o_g pcasc_o_g 0 v=v(xdut.vcp)
bpcasc_o_s pcasc_o_s 0 v=v(xdut.xota.top_o)
bpcasc_o_b pcasc_o_b 0 v=v(vdd)
xpcasc_o pcasc_o_d pcasc_o_g pcasc_o_s pcasc_o_b sg13_lv_pmos w=12u l=6u ng=2
bmirror_a_d mirror_a_d 0 v=v(xdut.xota.mirror_a)
bmirror_a_g mirror_a_g 0 v=v(xdut.xota.diode)
bmirror_a_s mirror_a_s 0 v=v(vdd)
bmirror_a_b mirror_a_b 0 v=v(vdd)
xmirror_a mirror_a_d mirror_a_g mirror_a_s mirror_a_b sg13_lv_pmos w=1.9u l=16u ng=2
bmirror_b_d mirror_b_d 0 v=v(xdut.xota.mirror_b)
bmirror_b_g mirror_b_g 0 v=v(xdut.xota.diode)
bmirror_b_s mirror_b_s 0 v=v(vdd)
bmirror_b_b mirror_b_b 0 v=v(vdd)
xmirror_b mirror_b_d mirror_b_g mirror_b_s mirror_b_b sg13_lv_pmos w=1.9u l=16u ng=2

* 4 kT/q at the run's temperature, a bench fixture
bfour_kt_q four_kt_q 0 v=4*1.380649e-23*(temper + 273.15)/1.602177e-19

.control
op

* margin of each copy, |Vds| minus Vdsat
let margin_tail = 1000*(abs(@n.xtail.nsg13_lv_pmos[vds]) - @n.xtail.nsg13_lv_pmos[vdss])
echo "margin_tail_mv = $&margin_tail"
let margin_pair_p = 1000*(abs(@n.xpair_p.nsg13_lv_pmos[vds]) - @n.xpair_p.nsg13_lv_pmos[vdss])
echo "margin_pair_p_mv = $&margin_pair_p"
let margin_pair_n = 1000*(abs(@n.xpair_n.nsg13_lv_pmos[vds]) - @n.xpair_n.nsg13_lv_pmos[vdss])
echo "margin_pair_n_mv = $&margin_pair_n"
let margin_sink_p = 1000*(abs(@n.xsink_p.nsg13_lv_nmos[vds]) - @n.xsink_p.nsg13_lv_nmos[vdss])
echo "margin_sink_p_mv = $&margin_sink_p"
let margin_sink_n = 1000*(abs(@n.xsink_n.nsg13_lv_nmos[vds]) - @n.xsink_n.nsg13_lv_nmos[vdss])
echo "margin_sink_n_mv = $&margin_sink_n"
let margin_ncasc_d = 1000*(abs(@n.xncasc_d.nsg13_lv_nmos[vds]) - @n.xncasc_d.nsg13_lv_nmos[vdss])
echo "margin_ncasc_d_mv = $&margin_ncasc_d"
let margin_ncasc_o = 1000*(abs(@n.xncasc_o.nsg13_lv_nmos[vds]) - @n.xncasc_o.nsg13_lv_nmos[vdss])
echo "margin_ncasc_o_mv = $&margin_ncasc_o"
let margin_pcasc_d = 1000*(abs(@n.xpcasc_d.nsg13_lv_pmos[vds]) - @n.xpcasc_d.nsg13_lv_pmos[vdss])
echo "margin_pcasc_d_mv = $&margin_pcasc_d"
let margin_pcasc_o = 1000*(abs(@n.xpcasc_o.nsg13_lv_pmos[vds]) - @n.xpcasc_o.nsg13_lv_pmos[vdss])
echo "margin_pcasc_o_mv = $&margin_pcasc_o"
let margin_mirror_a = 1000*(abs(@n.xmirror_a.nsg13_lv_pmos[vds]) - @n.xmirror_a.nsg13_lv_pmos[vdss])
echo "margin_mirror_a_mv = $&margin_mirror_a"
let margin_mirror_b = 1000*(abs(@n.xmirror_b.nsg13_lv_pmos[vds]) - @n.xmirror_b.nsg13_lv_pmos[vdss])
echo "margin_mirror_b_mv = $&margin_mirror_b"

* smallest margin
let min_margin = margin_tail
if margin_pair_p < min_margin
  let min_margin = margin_pair_p
end
if margin_pair_n < min_margin
  let min_margin = margin_pair_n
end
if margin_sink_p < min_margin
  let min_margin = margin_sink_p
end
if margin_sink_n < min_margin
  let min_margin = margin_sink_n
end
if margin_ncasc_d < min_margin
  let min_margin = margin_ncasc_d
end
if margin_ncasc_o < min_margin
  let min_margin = margin_ncasc_o
end
if margin_pcasc_d < min_margin
  let min_margin = margin_pcasc_d
end
if margin_pcasc_o < min_margin
  let min_margin = margin_pcasc_o
end
if margin_mirror_a < min_margin
  let min_margin = margin_mirror_a
end
if margin_mirror_b < min_margin
  let min_margin = margin_mirror_b
end
echo "min_margin_mv = $&min_margin"

* pseudo-resistor replica, its Vds against 4 kT/q
let pr_vds = 1000*(v(xdut.xbias.pr_drain) - v(xdut.vci))
let pr_vgs = 1000*(v(xdut.vpr) - v(xdut.vci))
let four_kt_q = 1000*v(four_kt_q)
echo "pr_vds_mv = $&pr_vds"
echo "pr_vgs_mv = $&pr_vgs"
echo "pr_four_kt_q_mv = $&four_kt_q"
.endc
.end
