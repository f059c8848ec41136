* Intcia chopper OTA

.subckt ia_ota VGP VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP VDD VSS

* tail
xmp_tail tail VBP VDD VDD sg13_lv_pmos w=20u l=4u ng=20 ; 20 fingers of the 1 um bias diode, 2 uA

* input pair, placed ABBA BAAB
* Each side is four unit instances, so that every unit draws its own mismatch.
xmp_in_p1 fold_p VGP tail tail sg13_lv_pmos w=30u l=3u ng=3 ; gm/ID near 29 for 29 uS, 360 um2 a side for offset
xmp_in_n1 fold_n VGN tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit
xmp_in_n2 fold_n VGN tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit
xmp_in_p2 fold_p VGP tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit
xmp_in_n3 fold_n VGN tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit
xmp_in_p3 fold_p VGP tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit
xmp_in_p4 fold_p VGP tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit
xmp_in_n4 fold_n VGN tail tail sg13_lv_pmos w=30u l=3u ng=3 ; same unit

* folding sinks
xmn_sink_p fold_p VBN VSS VSS sg13_lv_nmos w=6.02u l=40u ng=14 ; 14 fingers of the bias diode, 1.4 uA, gm/ID near 8 for offset and noise
xmn_sink_n fold_n VBN VSS VSS sg13_lv_nmos w=6.02u l=40u ng=14 ; same as its partner, interdigitated

* demodulating chopper, straight with PI
xmn_chop_po casc_o PI fold_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; under 3 kohm at cold near 0.3 V, small against 80 kohm of cascode 1/gm
xmn_chop_nd casc_d PI fold_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same
xmn_chop_pd casc_d PIB fold_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same
xmn_chop_no casc_o PIB fold_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same

* NMOS cascodes
xmn_casc_d diode VCN casc_d VSS sg13_lv_nmos w=8u l=2u ng=1 ; weak inversion at 0.4 uA, 2 um channels raise the output resistance and lower the residual offset
xmn_casc_o stage1 VCN casc_o VSS sg13_lv_nmos w=8u l=2u ng=1 ; same

* PMOS cascodes
xmp_casc_d diode VCP top_d VDD sg13_lv_pmos w=8u l=2u ng=1 ; weak inversion at 0.4 uA, same length as the NMOS cascodes
xmp_casc_o stage1 VCP top_o VDD sg13_lv_pmos w=8u l=2u ng=1 ; same

* mirror devices, gates on the diode side
xmp_mirror_a mirror_a diode VDD VDD sg13_lv_pmos w=6u l=4u ng=1 ; gm/ID near 18 so Vsg stays within 50 mV of the output stage Vsg
xmp_mirror_b mirror_b diode VDD VDD sg13_lv_pmos w=6u l=4u ng=1 ; matched partner

* local phase inverters for the mirror chopper
xmn_inv_pi pi_n PI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xmp_inv_pi pi_n PI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter
xmn_inv_pib pib_n PIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter
xmp_inv_pib pib_n PIB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic inverter

* mirror chopper, straight with PI
xmp_chop_ad top_d pi_n mirror_a VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; about 4 kohm at cold near VDD, 2 mV at 0.4 uA
xmp_chop_bo top_o pi_n mirror_b VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same
xmp_chop_ao top_o pib_n mirror_a VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same
xmp_chop_bd top_d pib_n mirror_b VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same

* output stage
xmp_out1 OUT stage1 VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 ; unit, gm/ID near 24 keeps Vsg low for the replica stack
xmp_out2 OUT stage1 VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 ; unit
xmp_out3 OUT stage1 VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 ; unit
xmp_out4 OUT stage1 VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 ; unit
xmn_load1 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit of the VB2 diode, gm/ID near 30 for swing, long L holds the DIBL excess near 30 %
xmn_load2 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit
xmn_load3 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit
xmn_load4 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit

* replica branch for the nulling gate
* The output unit at the output stage's current density gives Vsg2, and the nulling unit above it
* in its own well adds Vsg2 again, so the nulling device sees the output stage overdrive.
xmp_rep_out replica replica VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 ; one output unit at the output unit's current from IREP
xmp_rep_null IREP IREP replica replica sg13_lv_pmos w=1.2u l=1u ng=1 ; one nulling unit, bulk on its source

* nulling device, triode, three units in their own well
xmp_null1 comp IREP stage1 stage1 sg13_lv_pmos w=1.2u l=1u ng=1 ; three units against four output units give Rz of 1.2 to 1.5 times 1/gm2 at mid swing
xmp_null2 comp IREP stage1 stage1 sg13_lv_pmos w=1.2u l=1u ng=1 ; unit
xmp_null3 comp IREP stage1 stage1 sg13_lv_pmos w=1.2u l=1u ng=1 ; unit

* Miller capacitor, bottom plate on the output
xc_comp comp OUT cap_cmim w=73u l=73u ; 8 pF for 5 kHz crossover with gm1 29 uS and beta 1/112

.ends ia_ota
