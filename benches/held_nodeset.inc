* Nodeset for the held testbenches
* Written by benches/held_nodeset.py from the schematic operating points at
* slow and fast, each net a straight line in the supply between them.
.nodeset v(xdut.clkb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.foldn)={0.33795+(-0.27218)*(vdd-1.08)}
.nodeset v(xdut.foldp)={0.33812+(-0.27247)*(vdd-1.08)}
.nodeset v(xdut.irep)={0.04687+(1.49789)*(vdd-1.08)}
.nodeset v(xdut.park)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.pi)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.pib)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.pv)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.pvb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.servo)={0.34617+(-0.29896)*(vdd-1.08)}
.nodeset v(xdut.settle)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.short)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.step)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.stepb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.vb2)={0.12962+(0.00884)*(vdd-1.08)}
.nodeset v(xdut.vbn)={0.45203+(-0.31538)*(vdd-1.08)}
.nodeset v(xdut.vbp)={0.64152+(1.27438)*(vdd-1.08)}
.nodeset v(xdut.vcf)={0.33010+(-0.39102)*(vdd-1.08)}
.nodeset v(xdut.vci)={0.35058+(-0.31215)*(vdd-1.08)}
.nodeset v(xdut.vcn)={0.51539+(-0.35076)*(vdd-1.08)}
.nodeset v(xdut.vcp)={0.40451+(1.40575)*(vdd-1.08)}
.nodeset v(xdut.vgn)={0.34617+(-0.29896)*(vdd-1.08)}
.nodeset v(xdut.vgp)={0.34617+(-0.29897)*(vdd-1.08)}
.nodeset v(xdut.vpr)={0.32783+(-0.14849)*(vdd-1.08)}
.nodeset v(xdut.xbias.cm_mirror)={0.12755+(-0.00605)*(vdd-1.08)}
.nodeset v(xdut.xbias.cm_tail)={0.56971+(-0.38803)*(vdd-1.08)}
.nodeset v(xdut.xbias.enb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.eni)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.pr_drain)={0.63792+(-0.37824)*(vdd-1.08)}
.nodeset v(xdut.xbias.vcn_mid)={0.33637+(-0.31351)*(vdd-1.08)}
.nodeset v(xdut.xbias.vcp_mid)={0.81802+(1.16615)*(vdd-1.08)}
.nodeset v(xdut.xclock.clock_n)={1.08000+(0.99998)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_core)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_core_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_delayed)={0.00000+(0.00002)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_pullup)={1.03981+(0.98058)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_ramp)={1.07997+(0.99876)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_request)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.enable_n)={0.00000+(0.00001)*(vdd-1.08)}
.nodeset v(xdut.xclock.hold_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.input_p)={1.08000+(0.99999)*(vdd-1.08)}
.nodeset v(xdut.xclock.park_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.request_foot)={0.89405+(0.92694)*(vdd-1.08)}
.nodeset v(xdut.xclock.request_mid)={0.92012+(0.92470)*(vdd-1.08)}
.nodeset v(xdut.xclock.settle_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.short_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.step_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.stepb_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_core)={1.08000+(0.99999)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_core_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_delayed)={1.08000+(0.99996)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_pullup)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_ramp)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_request)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nand_oc)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nand_os)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nor_rc)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nor_rs)={0.17800+(0.11575)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_c)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_c_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_s)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_s_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.park_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.plate_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.plate_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n1)={0.33340+(-0.38200)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n2)={0.33711+(-0.36830)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n3)={0.34131+(-0.34540)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p1)={0.33340+(-0.38200)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p2)={0.33710+(-0.36830)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p3)={0.34131+(-0.34540)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.ref_c)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.ref_c_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.ref_s)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.ref_s_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.aoi_n_a)={0.04248+(0.00405)*(vdd-1.08)}
.nodeset v(xdut.xinput.aoi_n_b)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.aoi_n_c)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.aoi_p_a)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.aoi_p_b)={0.04248+(0.00405)*(vdd-1.08)}
.nodeset v(xdut.xinput.aoi_p_c)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.cin_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xinput.cin_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xinput.dn)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.dn_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.dp)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.dp_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.inn_sw)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xinput.inp_sw)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xinput.pv_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.pvb_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.short_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.tee_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.tee_p)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.casc_d)={0.33864+(-0.27442)*(vdd-1.08)}
.nodeset v(xdut.xota.casc_o)={0.33881+(-0.27470)*(vdd-1.08)}
.nodeset v(xdut.xota.comp)={0.52808+(1.39823)*(vdd-1.08)}
.nodeset v(xdut.xota.diode)={0.52120+(1.39759)*(vdd-1.08)}
.nodeset v(xdut.xota.en_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.mirror_a)={0.81769+(1.14786)*(vdd-1.08)}
.nodeset v(xdut.xota.mirror_b)={0.81770+(1.14788)*(vdd-1.08)}
.nodeset v(xdut.xota.pi_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.pib_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.replica)={0.57810+(1.22902)*(vdd-1.08)}
.nodeset v(xdut.xota.stage1)={0.52808+(1.39823)*(vdd-1.08)}
.nodeset v(xdut.xota.tail)={0.66223+(-0.45256)*(vdd-1.08)}
.nodeset v(xdut.xota.top_d)={0.81664+(1.15091)*(vdd-1.08)}
.nodeset v(xdut.xota.top_o)={0.81665+(1.15092)*(vdd-1.08)}
