Intcia supply current with EN held low
.param fchop=4k ten=1
.param amp1=2.5m freq1=100 amp2=0 freq2=150
.include $ROOT/cells/intcia.sp
.include $ROOT/benches/environment.inc

xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

* normal mode, EN low for the whole run
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0

.control
save i(vdd) v(xdut.xota.tail) v(xdut.vgp) v(xdut.vgn) v(xdut.xota.diode) v(xdut.vpr)
tran 1u 0.77m 0 1u

* average over two whole clock periods after the first
meas tran idd_off avg i(vdd) from=0.27m to=0.77m
let idd_off_na = -1e9*idd_off
echo "idd_off_na = $&idd_off_na"

* rails of the large gates at the end
meas tran tail_off find v(xdut.xota.tail) at=0.77m
meas tran vgp_off find v(xdut.vgp) at=0.77m
meas tran vgn_off find v(xdut.vgn) at=0.77m
meas tran diode_off find v(xdut.xota.diode) at=0.77m
meas tran vpr_off find v(xdut.vpr) at=0.77m
echo "tail_off_v = $&tail_off"
echo "vgp_off_v = $&vgp_off"
echo "vgn_off_v = $&vgn_off"
echo "diode_off_v = $&diode_off"
echo "vpr_off_v = $&vpr_off"
.endc
.end
