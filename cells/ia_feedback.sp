* Intcia feedback network

.subckt ia_feedback OUT VREF PV PVB PARK SETTLE VCI VPR VCF VGP VGN VDD VSS

* park gating
* PARK opens both OUT switches and closes both VREF switches, so that the
* outer Cfb plates sit at VREF whatever phase the chopper is in.
* The PMOS of the inverters and NOR gates in this block have a 0.2 um channel
* at 1.4 times the width, which keeps their drive at cold and cuts their
* leakage with EN low, when PARK is high, to a third.
xmn_inv_park park_n PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, two gate loads
xmp_inv_park park_n PARK VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of the minimum ratio

* OUT to the VGN plate, PV and not PARK
xmn_nand_os1 out_s_n PV nand_os VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; two in series, doubled from minimum
xmn_nand_os2 nand_os park_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmp_nand_os1 out_s_n PV VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up, one device is enough
xmp_nand_os2 out_s_n park_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same
xmn_inv_os out_s out_s_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one 1.2 um switch gate in a few ns
xmp_inv_os out_s out_s_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS

* OUT to the VGP plate, PVB and not PARK
xmn_nand_oc1 out_c_n PVB nand_oc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; mirror of the straight gate
xmn_nand_oc2 nand_oc park_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmp_nand_oc1 out_c_n PVB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same
xmp_nand_oc2 out_c_n park_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same
xmn_inv_oc out_c out_c_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmp_inv_oc out_c out_c_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same

* VREF to the VGP plate, PV or PARK
xmn_nor_rs1 ref_s_n PV VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; parallel pull-down, minimum
xmn_nor_rs2 ref_s_n PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_nor_rs1 nor_rs PV VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; two in series, drive of the doubled ratio
xmp_nor_rs2 ref_s_n PARK nor_rs VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same
xmn_inv_rs ref_s ref_s_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one 1.2 um switch gate in a few ns
xmp_inv_rs ref_s ref_s_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS

* VREF to the VGN plate, PVB or PARK
xmn_nor_rc1 ref_c_n PVB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; mirror of the straight gate
xmn_nor_rc2 ref_c_n PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_nor_rc1 nor_rc PVB VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same
xmp_nor_rc2 ref_c_n PARK nor_rc VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same
xmn_inv_rc ref_c ref_c_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmp_inv_rc ref_c ref_c_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same

* feedback chopper
* Bodies sit on the OUT or VREF terminal, each PMOS in its own n-well and
* each NMOS in an isolated p-well.
xmn_chop_on plate_n out_s OUT OUT sg13_lv_nmos w=1.2u l=0.13u ng=1 ; about 15 kohm at cold near VDD/2, under the 20 kohm limit
xmp_chop_on plate_n out_s_n OUT OUT sg13_lv_pmos w=1.2u l=0.13u ng=1 ; equal to the NMOS
xmn_chop_rp plate_p ref_s VREF VREF sg13_lv_nmos w=1.2u l=0.13u ng=1 ; same
xmp_chop_rp plate_p ref_s_n VREF VREF sg13_lv_pmos w=1.2u l=0.13u ng=1 ; same
xmn_chop_op plate_p out_c OUT OUT sg13_lv_nmos w=1.2u l=0.13u ng=1 ; same
xmp_chop_op plate_p out_c_n OUT OUT sg13_lv_pmos w=1.2u l=0.13u ng=1 ; same
xmn_chop_rn plate_n ref_c VREF VREF sg13_lv_nmos w=1.2u l=0.13u ng=1 ; same
xmp_chop_rn plate_n ref_c_n VREF VREF sg13_lv_pmos w=1.2u l=0.13u ng=1 ; same

* Cfb pair, top plates on the amplifier input
xc_fb_p VGP plate_p cap_cmim w=8.115u l=8.115u ; one Cin unit, gain of 100
xc_fb_n VGN plate_n cap_cmim w=8.115u l=8.115u ; same unit

* pseudo-resistors from VCF
* NMOS in an isolated p-well at VCI, gates on the replica line VPR. With the
* far end driven below VCI the chains stay out of saturation while they carry
* the gate current out of vg.
xmn_pseudo_p1 VCF VPR pseudo_p1 VCI sg13_lv_nmos w=1u l=20u ng=1 ; four in series, 0.6 to 0.9 Gohm (1.8 at cold), 80 um2 a chain keeps the gate load small
xmn_pseudo_p2 pseudo_p1 VPR pseudo_p2 VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit
xmn_pseudo_p3 pseudo_p2 VPR pseudo_p3 VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit
xmn_pseudo_p4 pseudo_p3 VPR VGP VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit
xmn_pseudo_n1 VCF VPR pseudo_n1 VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit
xmn_pseudo_n2 pseudo_n1 VPR pseudo_n2 VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit
xmn_pseudo_n3 pseudo_n2 VPR pseudo_n3 VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit
xmn_pseudo_n4 pseudo_n3 VPR VGN VCI sg13_lv_nmos w=1u l=20u ng=1 ; same unit

* output reset while parked
* OUT is not driven while the OTA input sits at VCI, and it keeps the level
* of the mode before. Holding it at VREF with the Cfb plates means the
* feedback chopper takes over from the same state after every release.
xmn_reset_out OUT PARK VREF VREF sg13_lv_nmos w=1.2u l=0.13u ng=1 ; a few kohm, the OTA output current moves OUT by mV
xmp_reset_out OUT park_n VREF VREF sg13_lv_pmos w=1.2u l=0.13u ng=1 ; equal to the NMOS

* settle switches
xmn_settle_p VGP SETTLE VCI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; few kohm near 0.3 V, small and equal on both sides for matched injection
xmn_settle_n VGN SETTLE VCI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as the VGP side

* estimated wire loads
xc_plate_p plate_p VSS cparasitic c=5f ; bottom plate and four switch drains
xc_plate_n plate_n VSS cparasitic c=5f
xc_vgp VGP VSS cparasitic c=5f
xc_vgn VGN VSS cparasitic c=5f
xc_park_n park_n VSS cparasitic c=3f
xc_out_s out_s VSS cparasitic c=2f
xc_out_s_n out_s_n VSS cparasitic c=2f
xc_out_c out_c VSS cparasitic c=2f
xc_out_c_n out_c_n VSS cparasitic c=2f
xc_ref_s ref_s VSS cparasitic c=2f
xc_ref_s_n ref_s_n VSS cparasitic c=2f
xc_ref_c ref_c VSS cparasitic c=2f
xc_ref_c_n ref_c_n VSS cparasitic c=2f
xc_nand_os nand_os VSS cparasitic c=1f
xc_nand_oc nand_oc VSS cparasitic c=1f
xc_nor_rs nor_rs VSS cparasitic c=1f
xc_nor_rc nor_rc VSS cparasitic c=1f
xc_pseudo_p1 pseudo_p1 VSS cparasitic c=1f
xc_pseudo_p2 pseudo_p2 VSS cparasitic c=1f
xc_pseudo_p3 pseudo_p3 VSS cparasitic c=1f
xc_pseudo_n1 pseudo_n1 VSS cparasitic c=1f
xc_pseudo_n2 pseudo_n2 VSS cparasitic c=1f
xc_pseudo_n3 pseudo_n3 VSS cparasitic c=1f

.ends ia_feedback
