* Intcia held operating point, switch report and closed-loop gain

* Every held testbench includes this control section ahead of its own, so
* that each one prints its held gate levels, the on-resistance of each closed
* switch and its closed-loop gain at 10 Hz, 100 Hz and 1 kHz. The deck must
* drive inp_src against inn_src with an AC magnitude of 1 in total.
.control
save all
op

* held gate levels
echo "held_pv_v = $&v(xdut.pv)"
echo "held_pvb_v = $&v(xdut.pvb)"
echo "held_pi_v = $&v(xdut.pi)"
echo "held_pib_v = $&v(xdut.pib)"
echo "held_short_v = $&v(xdut.short)"
echo "held_settle_v = $&v(xdut.settle)"
echo "held_park_v = $&v(xdut.park)"
echo "vgp_v = $&v(xdut.vgp)"
echo "vgn_v = $&v(xdut.vgn)"
echo "out_v = $&v(out)"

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

* closed-loop gain
ac dec 40 1 1meg
let closed = db(v(out)/(v(inp_src) - v(inn_src)))
meas ac gain_10hz_db find closed at=10
meas ac gain_100hz_db find closed at=100
meas ac gain_1khz_db find closed at=1k
echo "gain_10hz_db = $&gain_10hz_db"
echo "gain_100hz_db = $&gain_100hz_db"
echo "gain_1khz_db = $&gain_1khz_db"
.endc
