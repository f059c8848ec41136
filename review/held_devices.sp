Intcia switch on-resistance and saturation margins with the choppers held
.param fchop=4k
.include $ROOT/benches/held_loop.inc
.include $ROOT/benches/held_nodeset.inc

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

* Device parameters are read here, so this deck runs on the schematic only
* (signoff sim --schematic).
.control
op

* on-resistance of every closed switch
let ron_series_p = 1/(@n.xdut.xinput.xmn_series_p.nsg13_lv_nmos[gds] + @n.xdut.xinput.xmp_series_p.nsg13_lv_pmos[gds])
let ron_series_n = 1/(@n.xdut.xinput.xmn_series_n.nsg13_lv_nmos[gds] + @n.xdut.xinput.xmp_series_n.nsg13_lv_pmos[gds])
let ron_input_chop_p = 1/(@n.xdut.xinput.xmn_chop_pp.nsg13_lv_nmos[gds] + @n.xdut.xinput.xmp_chop_pp.nsg13_lv_pmos[gds])
let ron_input_chop_n = 1/(@n.xdut.xinput.xmn_chop_nn.nsg13_lv_nmos[gds] + @n.xdut.xinput.xmp_chop_nn.nsg13_lv_pmos[gds])
let ron_feedback_out = 1/(@n.xdut.xfeedback.xmn_chop_on.nsg13_lv_nmos[gds] + @n.xdut.xfeedback.xmp_chop_on.nsg13_lv_pmos[gds])
let ron_feedback_ref = 1/(@n.xdut.xfeedback.xmn_chop_rp.nsg13_lv_nmos[gds] + @n.xdut.xfeedback.xmp_chop_rp.nsg13_lv_pmos[gds])
let ron_demod_p = 1/@n.xdut.xota.xmn_chop_po.nsg13_lv_nmos[gds]
let ron_demod_n = 1/@n.xdut.xota.xmn_chop_nd.nsg13_lv_nmos[gds]
let ron_mirror_a = 1/@n.xdut.xota.xmp_chop_ad.nsg13_lv_pmos[gds]
let ron_mirror_b = 1/@n.xdut.xota.xmp_chop_bo.nsg13_lv_pmos[gds]
echo "ron_series_p_ohm = $&ron_series_p"
echo "ron_series_n_ohm = $&ron_series_n"
echo "ron_input_chop_p_ohm = $&ron_input_chop_p"
echo "ron_input_chop_n_ohm = $&ron_input_chop_n"
echo "ron_feedback_out_ohm = $&ron_feedback_out"
echo "ron_feedback_ref_ohm = $&ron_feedback_ref"
echo "ron_demod_p_ohm = $&ron_demod_p"
echo "ron_demod_n_ohm = $&ron_demod_n"
echo "ron_mirror_a_ohm = $&ron_mirror_a"
echo "ron_mirror_b_ohm = $&ron_mirror_b"

* saturation margin, |vds| minus vdsat, of the first-stage devices
let margin_tail = abs(@n.xdut.xota.xmp_tail.nsg13_lv_pmos[vds]) - @n.xdut.xota.xmp_tail.nsg13_lv_pmos[vdss]
let margin_pair = abs(@n.xdut.xota.xmp_in_p1.nsg13_lv_pmos[vds]) - @n.xdut.xota.xmp_in_p1.nsg13_lv_pmos[vdss]
let margin_sink = abs(@n.xdut.xota.xmn_sink_p.nsg13_lv_nmos[vds]) - @n.xdut.xota.xmn_sink_p.nsg13_lv_nmos[vdss]
let margin_ncasc = abs(@n.xdut.xota.xmn_casc_o.nsg13_lv_nmos[vds]) - @n.xdut.xota.xmn_casc_o.nsg13_lv_nmos[vdss]
let margin_pcasc = abs(@n.xdut.xota.xmp_casc_o.nsg13_lv_pmos[vds]) - @n.xdut.xota.xmp_casc_o.nsg13_lv_pmos[vdss]
let margin_mirror = abs(@n.xdut.xota.xmp_mirror_b.nsg13_lv_pmos[vds]) - @n.xdut.xota.xmp_mirror_b.nsg13_lv_pmos[vdss]
echo "margin_tail_v = $&margin_tail"
echo "margin_pair_v = $&margin_pair"
echo "margin_sink_v = $&margin_sink"
echo "margin_ncasc_v = $&margin_ncasc"
echo "margin_pcasc_v = $&margin_pcasc"
echo "margin_mirror_v = $&margin_mirror"
.endc
.end
