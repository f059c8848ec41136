* Nodeset for the held testbenches
* Written by benches/held_nodeset.py from the schematic operating points at
* slow and fast, each net a straight line in the supply between them.
.nodeset v(xdut.clkb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.irep)={0.25525+(1.41450)*(vdd-1.08)}
.nodeset v(xdut.park)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.pi)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.pib)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.pv)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.pvb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.servo)={0.32242+(-0.20540)*(vdd-1.08)}
.nodeset v(xdut.settle)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.short)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.step)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.stepb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.vb2)={0.12961+(0.00884)*(vdd-1.08)}
.nodeset v(xdut.vbn)={0.45206+(-0.31505)*(vdd-1.08)}
.nodeset v(xdut.vbp)={0.64152+(1.27438)*(vdd-1.08)}
.nodeset v(xdut.vcf)={0.31498+(-0.30187)*(vdd-1.08)}
.nodeset v(xdut.vci)={0.32650+(-0.21696)*(vdd-1.08)}
.nodeset v(xdut.vcn)={0.58521+(-0.53327)*(vdd-1.08)}
.nodeset v(xdut.vcp)={0.46843+(1.46108)*(vdd-1.08)}
.nodeset v(xdut.vgn)={0.32242+(-0.20540)*(vdd-1.08)}
.nodeset v(xdut.vgp)={0.32242+(-0.20541)*(vdd-1.08)}
.nodeset v(xdut.vpr)={0.34181+(-0.15698)*(vdd-1.08)}
.nodeset v(xdut.xbias.cm_mirror)={0.12773+(-0.00693)*(vdd-1.08)}
.nodeset v(xdut.xbias.cm_tail)={0.54582+(-0.29375)*(vdd-1.08)}
.nodeset v(xdut.xbias.enb)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.eni)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xbias.pr_src)={0.32653+(-0.21704)*(vdd-1.08)}
.nodeset v(xdut.xbias.xr_vci.dt)={0.00000+(0.00000)*(vdd-1.08)}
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
.nodeset v(xdut.xfeedback.pseudo_n1)={0.31668+(-0.28861)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n2)={0.31848+(-0.27090)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_n3)={0.32039+(-0.24569)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p1)={0.31668+(-0.28861)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p2)={0.31848+(-0.27090)*(vdd-1.08)}
.nodeset v(xdut.xfeedback.pseudo_p3)={0.32039+(-0.24569)*(vdd-1.08)}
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
.nodeset v(xdut.xota.casc_d)={0.40152+(-0.43834)*(vdd-1.08)}
.nodeset v(xdut.xota.casc_o)={0.40165+(-0.43891)*(vdd-1.08)}
.nodeset v(xdut.xota.comp)={0.66744+(1.23167)*(vdd-1.08)}
.nodeset v(xdut.xota.diode)={0.66169+(1.26221)*(vdd-1.08)}
.nodeset v(xdut.xota.en_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.foldn)={0.40034+(-0.43410)*(vdd-1.08)}
.nodeset v(xdut.foldp)={0.40046+(-0.43466)*(vdd-1.08)}
.nodeset v(xdut.xota.mirror_a)={0.87373+(1.19507)*(vdd-1.08)}
.nodeset v(xdut.xota.mirror_b)={0.87374+(1.19500)*(vdd-1.08)}
.nodeset v(xdut.xota.pi_n)={0.00000+(0.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.pib_n)={1.08000+(1.00000)*(vdd-1.08)}
.nodeset v(xdut.xota.replica)={0.67555+(1.20079)*(vdd-1.08)}
.nodeset v(xdut.xota.stage1)={0.66744+(1.23167)*(vdd-1.08)}
.nodeset v(xdut.xota.tail)={0.63863+(-0.35951)*(vdd-1.08)}
.nodeset v(xdut.xota.top_d)={0.87284+(1.19753)*(vdd-1.08)}
.nodeset v(xdut.xota.top_o)={0.87286+(1.19745)*(vdd-1.08)}
