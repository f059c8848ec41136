Intcia model parameters of the OTA with the choppers held

* supplies and the bias generator at its 100 nA reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
ven en 0 {vdd}
xbias iref en vbp vbn vcp vcn vb2 irep vci vgp vgn vpr vcf vdd 0 ia_bias

* choppers held straight
vpi pi 0 {vdd}
vpib pib 0 0

* The output is servoed to mid-supply through a pole near 0.2 nHz, so the
* operating point is the closed loop's and every AC frequency sees the open
* loop. vgn follows vgp in antiphase about VCI, so vac carries the current of
* one side of a differential drive and the pair's tail stays still.
vmid mid 0 {vdd/2}
eerror error 0 mid out 100
rservo error servo 1g
cservo servo 0 1
egp vgp_dc vci servo 0 1
vac vgp vgp_dc dc 0 ac 1
egn vgn vci vci vgp 1

* probe current into each folding node, off until the fold run
ifoldp 0 foldp dc 0 ac 0
ifoldn 0 foldn dc 0 ac 0

* sampling load
cload out 0 2p

* Start Newton with the servo at rest, because the unbounded servo also has
* solutions with OUT at a rail and the pair's gate volts away.
.nodeset v(out)={vdd/2} v(servo)=0 v(error)=0

xdut vgp vgn out pi pib vbp vbn vcp vcn vb2 irep en foldp foldn vdd 0 ia_ota

* KLU breaks .noise, so the sparse solver is named here
.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let cascode_step = v(xdut.casc_o) - v(xdut.casc_d)
let out_level = v(out)
echo "ota_out_v = $&out_level"
echo "ota_cascode_step_v = $&cascode_step"
let fold_level = (v(foldp) + v(foldn)) / 2
echo "ota_fold_v = $&fold_level"

* open-loop gain and input admittance of one side
ac dec 20 1 100meg
let vd = v(vgp) - v(vgn)
let gain_re = real(v(out) / vd)
let gain_im = imag(v(out) / vd)
let yin_re = real(-i(vac) / v(vgp))
let yin_im = imag(-i(vac) / v(vgp))
wrdata ota_ac.dat gain_re gain_im yin_re yin_im

* admittance of each folding node
alter @vac[acmag] = 0
alter @ifoldp[acmag] = 1
ac lin 1 1meg 1meg
let fold_p_re = real(1 / v(foldp))
let fold_p_im = imag(1 / v(foldp))
echo "fold_p_y = $&fold_p_re $&fold_p_im"
alter @ifoldp[acmag] = 0
alter @ifoldn[acmag] = 1
ac lin 1 1meg 1meg
let fold_n_re = real(1 / v(foldn))
let fold_n_im = imag(1 / v(foldn))
echo "fold_n_y = $&fold_n_re $&fold_n_im"
alter @ifoldn[acmag] = 0
alter @vac[acmag] = 1

* differential input noise, since vac moves vgp by half of vd
noise v(out) vac dec 20 1 10meg
setplot previous
let noise_vd = 2 * inoise_spectrum
wrdata ota_noise.dat noise_vd
.endc
.end
