* Intcia chopper OTA

.subckt ia_ota VGP VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP EN fold_p fold_n VDD VSS

* power-down state
* With EN low every bias line sits at its off rail and most nodes of the OTA
* have no DC path, which left the operating point to chance at cold. These
* switches give each group of nodes a rail, and every large gate sits at the
* rail of its channel: the tail at VSS with vg, the diode and stage1 at VDD
* with the mirror and output sources. OUT is held at VREF by the feedback
* block while PARK is high, as it is with EN low.
xmn_inv_en en_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; logic inverter, long channel against crowbar on a slow EN
xmp_inv_en en_n EN VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ; logic inverter
xmn_off_tail tail en_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; off leakage far below the 2.4 uA tail
xmp_off_stage1 stage1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; off leakage far below the 0.2 uA branch
xmp_off_diode diode EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; same

* tail
xmp_tail tail VBP VDD VDD sg13_lv_pmos w=24u l=4u ng=24 ; 24 fingers of the 1 um bias diode, 2.4 uA

* input pair, placed ABBA BAAB
* Each side is four unit instances, so that every unit draws its own mismatch.
xmp_in_p1 fold_p VGP tail tail sg13_lv_pmos w=30u l=3u ng=3 ; weak inversion at 1.2 uA for gm1, 360 um2 a side for 1/f noise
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
xmn_chop_po casc_o PI fold_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; under 3 kohm at cold near 0.3 V, small against 150 kohm of cascode 1/gm
xmn_chop_nd casc_d PI fold_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same
xmn_chop_pd casc_d PIB fold_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same
xmn_chop_no casc_o PIB fold_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same

* NMOS cascodes
xmn_casc_d diode VCN casc_d VSS sg13_lv_nmos w=16u l=12u ng=2 ; 192 um2 for 0.28 mV of Vth sigma, long channel so that drain level barely moves Vgs
xmn_casc_o stage1 VCN casc_o VSS sg13_lv_nmos w=16u l=12u ng=2 ; same

* PMOS cascodes
xmp_casc_d diode VCP top_d VDD sg13_lv_pmos w=12u l=6u ng=2 ; 72 um2, weak inversion at 0.2 uA
xmp_casc_o stage1 VCP top_o VDD sg13_lv_pmos w=12u l=6u ng=2 ; same

* mirror devices, gates on the diode side
xmp_mirror_a mirror_a diode VDD VDD sg13_lv_pmos w=1.9u l=16u ng=2 ; 0.2 uA in moderate inversion, so its Vsg covers its own and the cascode's Vds at fast, 1.08 V, 70 C
xmp_mirror_b mirror_b diode VDD VDD sg13_lv_pmos w=1.9u l=16u ng=2 ; matched partner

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
* Units of 16 um, the mirror's length, left the power-down operating point at
* cold failing, so they are 4 um long and sized for the diode level instead.
xmp_out1 OUT stage1 VDD VDD sg13_lv_pmos w=0.32u l=4u ng=1 ; unit at the mirror's current density, so stage1 sits within 15 mV of the diode level at every corner
xmp_out2 OUT stage1 VDD VDD sg13_lv_pmos w=0.32u l=4u ng=1 ; unit
xmp_out3 OUT stage1 VDD VDD sg13_lv_pmos w=0.32u l=4u ng=1 ; unit
xmp_out4 OUT stage1 VDD VDD sg13_lv_pmos w=0.32u l=4u ng=1 ; unit
xmn_load1 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit of the VB2 diode, gm/ID near 30 for swing, long L holds the DIBL excess near 30 %
xmn_load2 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit
xmn_load3 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit
xmn_load4 OUT VB2 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; unit

* replica branch for the nulling gate
* The output unit at the output stage's current density gives Vsg2, and the nulling unit above it
* in its own well adds Vsg2 again, so the nulling device sees the output stage overdrive.
xmp_rep_out replica replica VDD VDD sg13_lv_pmos w=0.32u l=4u ng=1 ; one output unit at the output unit's current from IREP
xmp_rep_null IREP IREP replica replica sg13_lv_pmos w=0.32u l=5.33u ng=1 ; one nulling unit, bulk on its source

* nulling device, triode, three units in their own well
xmp_null1 comp IREP stage1 stage1 sg13_lv_pmos w=0.32u l=5.33u ng=1 ; three units of 3/4 the output unit W/L against four output units give Rz near 1.3/gm2
xmp_null2 comp IREP stage1 stage1 sg13_lv_pmos w=0.32u l=5.33u ng=1 ; unit
xmp_null3 comp IREP stage1 stage1 sg13_lv_pmos w=0.32u l=5.33u ng=1 ; unit

* Miller capacitor, bottom plate on the output
xc_comp comp OUT cap_cmim w=73u l=73u ; 8 pF sets the crossover with beta 1/112

.ends ia_ota
