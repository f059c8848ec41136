* Intcia bias generator

.subckt ia_bias IREF EN VBP VBN VCP VCN VB2 IREP VCI VGP VGN VPR VCF VDD VSS

* buffer enable
* The PMOS have a 0.2 um channel at 1.4 times the width, which keeps their
* drive and cuts the leakage of the one that is off with EN low to a third.
xmn_enb enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter, no static current
xmp_enb enb EN VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; logic inverter
xmn_eni eni enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xmp_eni eni enb VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; logic inverter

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
xmp_vcp_low vcp_mid VCP VDD VDD sg13_lv_pmos w=1.106u l=40u ng=1 ; near half the W/L of a mirror finger, in triode, sets the mirror Vds; 1.106 splits the margin between the mirror at cold and the PMOS cascode at fast, 1.08 V, 70 C
xmp_vcp VCP VCP vcp_mid VDD sg13_lv_pmos w=6u l=6u ng=1 ; half a PMOS cascode at half its current

* set the NMOS cascode gate
xmp_vcn VCN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xmn_vcn VCN VCN vcn_mid VSS sg13_lv_nmos w=8u l=12u ng=1 ; half an NMOS cascode at half its current
xmn_vcn_low vcn_mid VCN VSS VSS sg13_lv_nmos w=0.43u l=62u ng=1 ; sink finger at 0.65 of its W/L in triode, holds the sink Vds near its Vdsat plus 60 mV

* set the low-headroom sink gate
xmp_vb2 VB2 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xmn_vb2 VB2 VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; gm/ID near 30, Vdsat near 0.1 V at cold

* sink the replica current
xmn_rep IREP VB2 rep_foot VSS sg13_lv_nmos w=8u l=8u ng=1 ; copy of the VB2 diode, one quarter of the output sink
xmn_rep_on rep_foot eni VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; under 1 mV at 100 nA, and while off it stacks with the copy against 20 nA of leakage at fast and 70 C

* make the input common mode
* A copy of the folding node follows VCN down by one cascode Vgs, so that the
* pair keeps its own Vsg as drain headroom at every corner.
xmn_vci vci_supply VCN VCI VSS sg13_lv_nmos w=8u l=12u ng=1 ; half an NMOS cascode at half its current
xmp_vci_on vci_supply enb VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; while off it stacks with the copy against 19 nA of leakage at fast and 70 C, and 0.5 um cuts its own from 2.5 to 0.3 nA
xmn_vci_sink VCI VBN VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; one folding-sink finger, 100 nA

* bias the pseudo-resistor gates
* The replica sits on VCI in the isolated p-well of the chains, so that their
* resistance follows a 10 nA copy over the corners instead of the threshold.
* A follower lifts its drain above VPR, because as a diode it sat at 5 mV, out
* of saturation, at fast process, 1.08 V and 70 C. VPR then sits up to 70 mV
* below VCI.
xmp_pr pr_drain VBP VDD VDD sg13_lv_pmos w=1u l=40u ng=1 ; near a tenth of the tail unit
xmn_pr pr_drain VPR VCI VCI sg13_lv_nmos w=48u l=20u ng=4 ; 192 times one chain, 0.6 to 0.9 Gohm a side (1.8 at cold)
xmn_pr_follow VDD pr_drain VPR VPR sg13_lv_nmos w=0.5u l=10u ng=1 ; own p-well, Vgs of 0.22 to 0.35 V keeps the replica Vds above 4 kT/q
xmn_pr_sink VPR VBN VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; one folding-sink finger, 100 nA
xc_pr_comp pr_drain VSS cap_cmim w=20u l=20u ; 0.6 pF puts the replica loop far below the follower pole

* hold the mean of VGP and VGN at VCI
* The error amplifier drives the far end VCF of both chains, which then carry
* the pair's gate current while the mean of vg stays at VCI.
xmp_cm_tail cm_tail VBP VDD VDD sg13_lv_pmos w=1u l=40u ng=1 ; near 10 nA
xmp_cm_gp VCF VGP cm_tail cm_tail sg13_lv_pmos w=2u l=2u ng=1 ; small gate, under 1 pA of gate current at fast
xmp_cm_gn VCF VGN cm_tail cm_tail sg13_lv_pmos w=2u l=2u ng=1 ; same as the VGP side
xmp_cm_r1 cm_mirror VCI cm_tail cm_tail sg13_lv_pmos w=2u l=2u ng=1 ; reference side, two units to match
xmp_cm_r2 cm_mirror VCI cm_tail cm_tail sg13_lv_pmos w=2u l=2u ng=1 ; same unit
xmn_cm_mirror cm_mirror cm_mirror VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; diode on the reference side, so that vg rising pulls VCF down
xmn_cm_out VCF cm_mirror VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; copy of the diode

* pull every line to its off rail
xmn_off_ref IREF enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; takes the bench current when off
xmp_off_vbp VBP eni VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vbn VBN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmp_off_vcp VCP eni VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vcn VCN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vb2 VB2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vci VCI enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vcf VCF enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_cm cm_tail enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch
xmn_off_vpr VPR enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; chain gates at the rail of their channels
xmn_off_pr pr_drain enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum switch

* estimated wire loads, 5 fF local and 10 to 20 fF for lines that leave the block
xc_iref IREF VSS cparasitic c=5f
xc_vbp VBP VSS cparasitic c=10f
xc_vbn VBN VSS cparasitic c=15f
xc_vcp VCP VSS cparasitic c=10f
xc_vcn VCN VSS cparasitic c=10f
xc_vb2 VB2 VSS cparasitic c=10f
xc_irep IREP VSS cparasitic c=10f
xc_vci VCI VSS cparasitic c=20f
xc_vpr VPR VSS cparasitic c=20f
xc_vcf VCF VSS cparasitic c=20f
xc_pr_drain pr_drain VSS cparasitic c=2f
xc_vcp_mid vcp_mid VSS cparasitic c=2f
xc_rep_foot rep_foot VSS cparasitic c=2f
xc_vci_supply vci_supply VSS cparasitic c=2f
xc_vcn_mid vcn_mid VSS cparasitic c=2f
xc_cm_tail cm_tail VSS cparasitic c=5f
xc_cm_mirror cm_mirror VSS cparasitic c=5f
xc_enb enb VSS cparasitic c=3f
xc_eni eni VSS cparasitic c=3f

.ends ia_bias
