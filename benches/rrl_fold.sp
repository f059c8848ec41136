Intcia ripple-reduction loop currents into the folding nodes at zero correction

* supplies and the bias generator at its 100 nA reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
ven en 0 {vdd}
xbias iref en vbp vbn vcp vcn vb2 irep vci vgp vgn vpr vcf vdd 0 ia_bias

* loop reset, copies following the hold nodes, fast pair at rest
* PI and PIB are both high, as in the overlap at a chopper edge, so the
* transfer switches join each copy to its hold node and the reset holds both
* at VREF. The sense nodes are then open, and the operating point comes from
* ngspice's transient fallback. They reach the hold nodes only through off
* switches, so they leave the folding currents alone.
vref vref 0 {vdd/2}
vout out 0 {vdd/2}
vpi pi 0 {vdd}
vpib pib 0 {vdd}
vpark park 0 0
vhold hold 0 0
vacquire acquire 0 0
vrrl_en rrl_en 0 0

* folding nodes at their level in the OTA
vfoldp foldp 0 0.3
vfoldn foldn 0 0.3

xdut out vref pi pib park hold acquire rrl_en vbp vbn foldp foldn vdd 0 ia_rrl

.control
op
let foldp_na = -1e9 * i(vfoldp)
let foldn_na = -1e9 * i(vfoldn)
let difference_na = abs(foldp_na - foldn_na)
echo "foldp_na = $&foldp_na"
echo "foldn_na = $&foldn_na"
echo "fold_difference_na = $&difference_na"
.endc
.end
