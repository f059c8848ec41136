Intcia model noise of the pseudo-resistors

* supplies, the bias generator and the reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
ven en 0 {vdd}
vref vref 0 {vdd/2}
xbias iref en vbp vbn vcp vcn vb2 irep vci vgp vgn vpr vcf vdd 0 ia_bias

* feedback chopper held straight and released, OUT at mid-supply
vpv pv 0 {vdd}
vpvb pvb 0 0
vpark park 0 0
vsettle settle 0 0
vout out 0 {vdd/2}

* Both amplifier inputs are held at VCI as in the network deck. The sense
* output is the difference of the two input currents, so that the noise of
* VCF, common to both chains, cancels as it does at the OTA.
egp vgp_dc 0 vci 0 1
vgp_ac vgp vgp_dc dc 0 ac 1
egn vgn_dc 0 vci 0 1
vgn_ac vgn vgn_dc dc 0
hsense_p sense_p 0 vgp_ac 1
hsense sense sense_p vgn_ac -1

xfeedback out vref pv pvb park settle vci vpr vcf vgp vgn vdd 0 ia_feedback

* KLU breaks .noise, so the sparse solver is named here
.options sparse

.control
set wr_singlescale
set wr_vecnames
noise v(sense) vgp_ac dec 10 10 10meg
setplot previous
let pseudo_current = onoise_spectrum
wrdata pseudo_noise.dat pseudo_current
.endc
.end
