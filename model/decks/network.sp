Intcia model parameters of the input and feedback networks

* supplies, the bias generator and the reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
ven en 0 {vdd}
vref vref 0 dc {vdd/2} ac 0
* The input block has a reference of its own: its Ctest tee nodes sit at
* VREF through their reset switches, and an AC test signal on the VREF of the
* feedback block would reach VGP through the tee's unit and read as Cfb.
vref_in vref_in 0 dc {vdd/2} ac 0
xbias iref en vbp vbn vcp vcn vb2 irep vci vgp vgn vpr vcf vdd 0 ia_bias

* choppers held straight, released from SETTLE and PARK, no test step
vpv pv 0 {vdd}
vpvb pvb 0 0
vshort short 0 0
vstep step 0 0
vstepb stepb 0 0
vpark park 0 0
vsettle settle 0 0

* electrode side and OUT at mid-supply, each an AC test input
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
vout out 0 dc {vdd/2} ac 0

* Both amplifier inputs are held at VCI, so the chains sit at their level and
* the common-mode loop sees no error. The antiphase drive leaves it at rest.
egp vgp_dc 0 vci 0 1
vgp_ac vgp vgp_dc dc 0 ac 0
egn vgn_dc 0 vci 0 1
vgn_ac vgn vgn_dc dc 0 ac 0

* probe current into the VGP test drive, off until the Ctest run
itest 0 xinput.dp dc 0 ac 0

* lone Miller capacitor at the size drawn in the core
vcomp ccomp 0 dc 0 ac 0
xcomp ccomp 0 cap_cmim w={comp_w} l={comp_l}

xinput inp inn vref_in pv pvb short step stepb vgp vgn vdd 0 ia_input
xfeedback out vref pv pvb park settle vci vpr vcf vgp vgn vdd 0 ia_feedback

.control
set wr_singlescale
set wr_vecnames
op
let vci_level = v(vci)
let vcf_step = v(vcf) - v(vci)
echo "net_vci_v = $&vci_level"
echo "net_vcf_step_v = $&vcf_step"

* INP and INN to each side
alter @vinp[acmag] = 1
ac lin 1 10k 10k
let cin_p = imag(i(vgp_ac) / v(inp)) / (2 * pi * real(frequency))
let cinp_load = imag(-i(vinp) / v(inp)) / (2 * pi * real(frequency))
echo "cin_p_f = $&cin_p"
echo "cin_p_load_f = $&cinp_load"
ac lin 1 100k 100k
let rsw_in_p = real(v(inp) / -i(vinp))
echo "rsw_in_p_ohm = $&rsw_in_p"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 10k 10k
let cin_n = imag(i(vgn_ac) / v(inn)) / (2 * pi * real(frequency))
let cinn_load = imag(-i(vinn) / v(inn)) / (2 * pi * real(frequency))
echo "cin_n_f = $&cin_n"
echo "cin_n_load_f = $&cinn_load"
ac lin 1 100k 100k
let rsw_in_n = real(v(inn) / -i(vinn))
echo "rsw_in_n_ohm = $&rsw_in_n"
alter @vinn[acmag] = 0

* OUT to VGN, straight phase
alter @vout[acmag] = 1
ac lin 1 10k 10k
let cfb_n = imag(i(vgn_ac) / v(out)) / (2 * pi * real(frequency))
echo "cfb_n_f = $&cfb_n"
ac lin 1 1meg 1meg
let rsw_fb = real(v(out) / -i(vout))
echo "rsw_fb_ohm = $&rsw_fb"
alter @vout[acmag] = 0

* VREF to VGP, straight phase
alter @vref[acmag] = 1
ac lin 1 10k 10k
let cfb_p = imag(i(vgp_ac) / v(vref)) / (2 * pi * real(frequency))
echo "cfb_p_f = $&cfb_p"
alter @vref[acmag] = 0

* test drive into VGP
alter @itest[acmag] = 1
ac lin 1 10k 10k
let ctest = imag(i(vgp_ac) / v(xinput.dp)) / (2 * pi * real(frequency))
echo "ctest_f = $&ctest"
alter @itest[acmag] = 0

* both inputs in antiphase, for the chains and the shunt capacitance
alter @vgp_ac[acmag] = 1
alter @vgn_ac[acmag] = 1
alter @vgn_ac[acphase] = 180
ac lin 1 1 1
let rpseudo = 1 / real(-i(vgp_ac) / v(vgp))
echo "rpseudo_ohm = $&rpseudo"
ac lin 1 10k 10k
let cvg_net = imag(-i(vgp_ac) / v(vgp)) / (2 * pi * real(frequency))
echo "cvg_net_f = $&cvg_net"

* Miller capacitor
alter @vgp_ac[acmag] = 0
alter @vgn_ac[acmag] = 0
alter @vcomp[acmag] = 1
ac lin 1 10k 10k
let ccomp = imag(-i(vcomp) / v(ccomp)) / (2 * pi * real(frequency))
echo "cc_f = $&ccomp"
.endc
.end
