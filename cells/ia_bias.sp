* Intcia bias generator

.subckt ia_bias IREF EN VBP VBN VCP VCN VB2 IREP VCI VDD VSS

* buffer enable
xmn_enb enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter, no static current
xmp_enb enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
xmn_eni eni enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xmp_eni eni enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter

* take the reference current
xmn_ref IREF IREF VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; 1/14 of a folding sink, gm/ID near 8

* mirror the reference into the PMOS rail
xmn_tail VBP IREF VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; copy of the reference, 100 nA
xmp_tail VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; one finger of the OTA tail

* rebuild the sink gate away from the pin
xmp_vbn VBN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xmn_vbn VBN VBN VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; 1/14 of a folding sink

* set the PMOS cascode gate
xmn_vcp VCP IREF VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; copy of the reference, 100 nA
xmp_vcp VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1 ; narrow diode, Vsg is mirror Vds plus cascode Vsg

* set the NMOS cascode gate
xmp_vcn VCN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xmn_vcn VCN VCN VSS VSS sg13_lv_nmos w=0.2u l=40u ng=1 ; narrow diode, Vgs is sink Vds plus cascode Vgs

* set the low-headroom sink gate
xmp_vb2 VB2 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xmn_vb2 VB2 VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; gm/ID near 30, Vdsat near 0.1 V at cold

* sink the replica current
xmn_rep IREP VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; copy of the VB2 diode, one quarter of the output sink

* make the input common mode
xmp_vci VCI VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xr_vci VCI VSS VSS rppd w=0.5u l=5900u ; 3 Mohm, 0.3 V at 100 nA

* pull every line to its off rail
xmn_off_ref IREF enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; takes the bench current when off
xmp_off_vbp VBP eni VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vbn VBN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmp_off_vcp VCP eni VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vcn VCN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vb2 VB2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vci VCI enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch

* estimated wire loads, 5 fF local and 10 to 20 fF for lines that leave the block
xc_iref IREF VSS cparasitic c=5f
xc_vbp VBP VSS cparasitic c=10f
xc_vbn VBN VSS cparasitic c=15f
xc_vcp VCP VSS cparasitic c=10f
xc_vcn VCN VSS cparasitic c=10f
xc_vb2 VB2 VSS cparasitic c=10f
xc_irep IREP VSS cparasitic c=10f
xc_vci VCI VSS cparasitic c=20f
xc_enb enb VSS cparasitic c=3f
xc_eni eni VSS cparasitic c=3f

.ends ia_bias
