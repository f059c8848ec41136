* Nodeset for the held testbenches
* Written by benches/held_nodeset.py from the schematic operating points at
* slow and fast, each net a straight line in the supply between them.
.nodeset v(xdut.acquire)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.clkb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.foldn)={0.33797+(-0.27042)*(vdd-1.08)}
.nodeset v(xdut.foldp)={0.33813+(-0.27077)*(vdd-1.08)}
.nodeset v(xdut.hold)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.irep)={0.04819+(1.46852)*(vdd-1.08)}
.nodeset v(xdut.park)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.pi)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.pib)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.pv)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.pvb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.servo)={0.34617+(-0.29885)*(vdd-1.08)}
.nodeset v(xdut.settle)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.short)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.step)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.stepb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.vb2)={0.12961+(0.00884)*(vdd-1.08)}
.nodeset v(xdut.vbn)={0.45200+(-0.31573)*(vdd-1.08)}
.nodeset v(xdut.vbp)={0.64152+(1.27439)*(vdd-1.08)}
.nodeset v(xdut.vcf)={0.33011+(-0.39112)*(vdd-1.08)}
.nodeset v(xdut.vci)={0.35057+(-0.31205)*(vdd-1.08)}
.nodeset v(xdut.vcn)={0.51539+(-0.35077)*(vdd-1.08)}
.nodeset v(xdut.vcp)={0.40529+(1.40519)*(vdd-1.08)}
.nodeset v(xdut.vgn)={0.34617+(-0.29885)*(vdd-1.08)}
.nodeset v(xdut.vgp)={0.34617+(-0.29885)*(vdd-1.08)}
.nodeset v(xdut.vpr)={0.32783+(-0.14838)*(vdd-1.08)}
.nodeset v(xdut.xbias.cm_mirror)={0.12755+(-0.00605)*(vdd-1.08)}
.nodeset v(xdut.xbias.cm_tail)={0.56971+(-0.38792)*(vdd-1.08)}
.nodeset v(xdut.xbias.enb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.eni)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.pr_drain)={0.63790+(-0.37832)*(vdd-1.08)}
.nodeset v(xdut.xbias.rep_foot)={0.00003+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.vci_supply)={1.07920+(1.00122)*(vdd-1.08)}
.nodeset v(xdut.xbias.vcn_mid)={0.33637+(-0.31352)*(vdd-1.08)}
.nodeset v(xdut.xbias.vcp_mid)={0.81870+(1.16569)*(vdd-1.08)}
.nodeset v(xdut.xclock.acquire_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.clock_n)={1.08000+(0.99998)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_core)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_core_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_delayed)={0.00000+(0.00003)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_foot)={0.00000+(0.00001)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_gate)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_gate_foot)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_pullup)={1.03981+(0.98058)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_ramp)={1.07997+(0.99876)*(vdd-1.08)}
.nodeset v(xdut.xclock.crossed_request)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.enable_foot)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.enable_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.hold_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.input_p)={1.08000+(0.99999)*(vdd-1.08)}
.nodeset v(xdut.xclock.park_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.request_foot)={0.89405+(0.92694)*(vdd-1.08)}
.nodeset v(xdut.xclock.request_mid)={0.92012+(0.92470)*(vdd-1.08)}
.nodeset v(xdut.xclock.settle_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.short_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.step_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.stepb_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_core)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_core_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_delayed)={1.08000+(0.99996)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_foot)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_gate)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_gate_foot)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_pullup)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_ramp)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xclock.straight_request)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nand_oc)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nand_os)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nor_rc)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.nor_rs)={0.17451+(0.08883)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_c)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_c_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_s)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.out_s_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.park_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.plate_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.plate_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n1)={0.33341+(-0.38207)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n2)={0.33711+(-0.36834)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n3)={0.34131+(-0.34539)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p1)={0.33341+(-0.38207)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p2)={0.33711+(-0.36834)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p3)={0.34131+(-0.34539)*(vdd-1.08)}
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
.nodeset v(xdut.xinput.nor_tee)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.pv_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.pvb_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.short_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xinput.tee_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xinput.tee_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xinput.tee_reset)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.casc_d)={0.33865+(-0.27267)*(vdd-1.08)}
.nodeset v(xdut.xota.casc_o)={0.33882+(-0.27301)*(vdd-1.08)}
.nodeset v(xdut.xota.comp)={0.52809+(1.39824)*(vdd-1.08)}
.nodeset v(xdut.xota.diode)={0.52124+(1.40321)*(vdd-1.08)}
.nodeset v(xdut.xota.en_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.mirror_a)={0.81834+(1.14545)*(vdd-1.08)}
.nodeset v(xdut.xota.mirror_b)={0.81835+(1.14545)*(vdd-1.08)}
.nodeset v(xdut.xota.pi_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.pib_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.replica)={0.57706+(1.23492)*(vdd-1.08)}
.nodeset v(xdut.xota.stage1)={0.52809+(1.39825)*(vdd-1.08)}
.nodeset v(xdut.xota.tail)={0.66222+(-0.45245)*(vdd-1.08)}
.nodeset v(xdut.xota.top_d)={0.81729+(1.14850)*(vdd-1.08)}
.nodeset v(xdut.xota.top_o)={0.81730+(1.14850)*(vdd-1.08)}
.nodeset v(xdut.xrrl.acq_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.copy_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.copy_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.crossed)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.crossed_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.drain_n)={0.33944+(-0.27526)*(vdd-1.08)}
.nodeset v(xdut.xrrl.drain_p)={0.33960+(-0.27561)*(vdd-1.08)}
.nodeset v(xdut.xrrl.en_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.fast_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.fast_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.g3_tail)={0.84700+(0.35140)*(vdd-1.08)}
.nodeset v(xdut.xrrl.hold_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.last_c)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.last_s)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.lat_c)={1.03897+(0.98048)*(vdd-1.08)}
.nodeset v(xdut.xrrl.lat_s)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_c1)={0.20492+(0.10874)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_c2)={0.18039+(0.10232)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_s1)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_s2)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_t)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_t4)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.nor_t_foot)={0.93672+(0.93247)*(vdd-1.08)}
.nodeset v(xdut.xrrl.return_n)={0.33651+(-0.26563)*(vdd-1.08)}
.nodeset v(xdut.xrrl.return_p)={0.33667+(-0.26596)*(vdd-1.08)}
.nodeset v(xdut.xrrl.sense_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.sense_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.store_n)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.store_p)={0.54000+(0.50000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.straight)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.straight_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.transfer)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xrrl.transfer_n)={0.00000+(0.00000)*(vdd-1.08)}
