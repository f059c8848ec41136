Intcia model parameters of the ripple-reduction loop at zero correction

* supplies, the bias generator and the reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
ven en 0 {vdd}
vref vref 0 {vdd/2}
vout out 0 {vdd/2}
xbias iref en vbp vbn vcp vcn vb2 irep vci vgp vgn vpr vcf vdd 0 ia_bias

* amplifier inputs of the bias generator's common-mode loop held at VCI
egp vgp 0 vci 0 1
egn vgn 0 vci 0 1

* folding nodes held at the level of the OTA deck, each an AC test input
vfoldp foldp 0 dc {fold_v} ac 0
vfoldn foldn 0 dc {fold_v} ac 0

* Loop held at zero correction. PARK opens the sense switches and closes the
* copy switches, and the low EN of the loop alone keeps its capacitor nodes
* on VREF through the resets while the bias runs.
* Both phases are held low, because a floating node of the NOR stacks stops
* Newton with PI high. The nodes are not named pi, which ngspice would read
* as the constant in the expressions below.
vphase phase 0 0
vphase_b phase_b 0 0
vpark park 0 {vdd}
vhold hold 0 0
vacquire acquire 0 0
vrrl_en rrl_en 0 0
xrrl out vref phase phase_b park hold acquire rrl_en vbp vbn foldp foldn vdd 0 ia_rrl

* antiphase test current into the two copies, off until the gm3 run
icopy_p 0 xrrl.copy_p dc 0 ac 0
icopy_n 0 xrrl.copy_n dc 0 ac 0

* lone sense and hold capacitors at the sizes drawn in the loop
vsense csense 0 dc 0 ac 0
xsense csense 0 cap_cmim w={sense_w} l={sense_l}
vstore cstore 0 dc 0 ac 0
xstore cstore 0 cap_cmim w={hold_w} l={hold_l}

* The middle of two NOR stacks floats while PARK is high, and the operating
* point is not found without a path of 1 Gohm.
rfloat_s2 xrrl.nor_s2 0 1g
rfloat_c2 xrrl.nor_c2 0 1g

.control
set wr_singlescale
set wr_vecnames
op
let copy_level = v(xrrl.copy_p) - v(vref)
let copy_difference = v(xrrl.copy_p) - v(xrrl.copy_n)
let pair_current = -i(vfoldp) - i(vfoldn)
echo "rrl_copy_level_v = $&copy_level"
echo "rrl_copy_difference_v = $&copy_difference"
echo "rrl_fold_net_a = $&pair_current"

* gm3 into the held folding nodes, at the chopping frequency
alter @icopy_p[acmag] = 1
alter @icopy_n[acmag] = 1
alter @icopy_n[acphase] = 180
ac lin 1 4k 4k
let copy_vd = v(xrrl.copy_p) - v(xrrl.copy_n)
let fold_difference = i(vfoldn) - i(vfoldp)
let gm3_re = real(fold_difference / copy_vd)
let gm3_im = imag(fold_difference / copy_vd)
echo "rrl_gm3_s = $&gm3_re $&gm3_im"
alter @icopy_p[acmag] = 0
alter @icopy_n[acmag] = 0

* capacitance that the loop adds at each folding node
alter @vfoldp[acmag] = 1
ac lin 1 1meg 1meg
let fold_p_c = imag(-i(vfoldp) / v(foldp)) / (2 * pi * real(frequency))
echo "rrl_fold_p_f = $&fold_p_c"
alter @vfoldp[acmag] = 0
alter @vfoldn[acmag] = 1
ac lin 1 1meg 1meg
let fold_n_c = imag(-i(vfoldn) / v(foldn)) / (2 * pi * real(frequency))
echo "rrl_fold_n_f = $&fold_n_c"
alter @vfoldn[acmag] = 0

* sense and hold capacitors
alter @vsense[acmag] = 1
ac lin 1 10k 10k
let c_sense = imag(-i(vsense) / v(csense)) / (2 * pi * real(frequency))
echo "rrl_sense_f = $&c_sense"
alter @vsense[acmag] = 0
alter @vstore[acmag] = 1
ac lin 1 10k 10k
let c_hold = imag(-i(vstore) / v(cstore)) / (2 * pi * real(frequency))
echo "rrl_hold_f = $&c_hold"
.endc
.end
