* Intcia held operating point and closed-loop gain

* Every held testbench includes this control section ahead of its own, so
* that each one prints its held gate levels and its closed-loop gain at 10 Hz,
* 100 Hz and 1 kHz. Only nets are read here, so that the decks also run on the
* extracted core, whose devices are renumbered. The deck must drive inp_src
* against inn_src with an AC magnitude of 1 in total.

* Start Newton near the held state, because from its own start it found no
* operating point at slow and cold on the extracted core.
.include $ROOT/benches/held_nodeset.inc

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
