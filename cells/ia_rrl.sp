* Intcia ripple-reduction loop

.subckt ia_rrl OUT VREF PI PIB PARK HOLD ACQUIRE EN VBP VBN FOLDP FOLDN VDD VSS

* control inverters
xmn_inv_en en_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, two gate loads
xmp_inv_en en_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum ratio
xmn_inv_hold hold_n HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, four gate loads
xmp_inv_hold hold_n HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum ratio
xmn_inv_acq acq_n ACQUIRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, four gate loads
xmp_inv_acq acq_n ACQUIRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum ratio

* sense phases
* Each phase is a NOR of the opposite current-chopper phase with PARK and
* HOLD. PI and PIB overlap at every edge, so the NOR breaks before it makes,
* and a hold node never meets VREF through its sense node.
xmn_nor_s1 straight PIB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; parallel pull-down, minimum
xmn_nor_s2 straight PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmn_nor_s3 straight HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_nor_s1 nor_s1 PIB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; three in series, widened
xmp_nor_s2 nor_s2 PARK nor_s1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_nor_s3 straight HOLD nor_s2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_inv_s straight_n straight VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, four gate loads
xmp_inv_s straight_n straight VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum ratio

xmn_nor_c1 crossed PI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; mirror of the straight gate
xmn_nor_c2 crossed PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmn_nor_c3 crossed HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_nor_c1 nor_c1 PI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_nor_c2 nor_c2 PARK nor_c1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_nor_c3 crossed HOLD nor_c2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_inv_c crossed_n crossed VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_inv_c crossed_n crossed VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same

* sense capacitors, bottom plates on OUT
* Each capacitor passes the change of OUT over its own phase into its hold
* node and returns to VREF over the other phase. The triangle therefore
* leaves 4 times its peak between the hold nodes, while a slow change of OUT
* reaches both alike.
xc_sense_p sense_p OUT cap_cmim w=4.3u l=4.3u ; 28 fF, sets the pole with the hold capacitors
xc_sense_n sense_n OUT cap_cmim w=4.3u l=4.3u ; same

* sense chopper
* Transmission gates with their bodies on the sense node, which returns to
* VREF every period, so that no well junction sits on a hold node and no
* body effect weakens the switch near mid-supply at 1.08 V.
xmn_sw_pp store_p straight sense_p sense_p sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum gate, settles 28 fF well inside a half period at cold, small charge
xmp_sw_pp store_p straight_n sense_p sense_p sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same, injection against the NMOS
xmn_sw_pr VREF crossed sense_p sense_p sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_sw_pr VREF crossed_n sense_p sense_p sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same
xmn_sw_nn store_n crossed sense_n sense_n sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_sw_nn store_n crossed_n sense_n sense_n sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same
xmn_sw_nr VREF straight sense_n sense_n sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_sw_nr VREF straight_n sense_n sense_n sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same

* acquisition capacitors
* With ACQUIRE high a second pair joins the sense capacitors and doubles the
* loop's speed. Otherwise it rests at VREF, so that it adds no step when it
* joins.
xc_fast_p fast_p OUT cap_cmim w=4.3u l=4.3u ; equal to the sense capacitor
xc_fast_n fast_n OUT cap_cmim w=4.3u l=4.3u ; same
xmn_acq_p sense_p ACQUIRE fast_p fast_p sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as the chopper switches
xmp_acq_p sense_p acq_n fast_p fast_p sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same
xmn_acq_n sense_n ACQUIRE fast_n fast_n sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_acq_n sense_n acq_n fast_n fast_n sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same
xmn_rest_p VREF acq_n fast_p fast_p sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_rest_p VREF ACQUIRE fast_p fast_p sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same
xmn_rest_n VREF acq_n fast_n fast_n sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_rest_n VREF ACQUIRE fast_n fast_n sg13_lv_pmos w=0.15u l=0.13u ng=1 ; same

* hold capacitors
xc_hold_p store_p VSS cap_cmim w=37u l=37u ; 2.05 pF, pole near 9 Hz with 28 fF at 4 kHz, crossover near 300 Hz
xc_hold_n store_n VSS cap_cmim w=37u l=37u ; same

* copy both hold nodes together once a period
* EN low keeps the copies joined to the hold nodes whatever the phases, which
* the logic leaves at zero at the first operating point.
* Each hold node moves only over its own phase: it shares charge with its
* sense capacitor, which left VREF, as the phase starts, and then follows OUT.
* Copied at both overlaps, the pair would carry a step at the chopping rate,
* the common-mode level of the hold nodes times the sharing ratio, which gm3
* turns into a current that the demodulator takes as offset (0.5 uV for each
* mV of that level at slow). The copies are therefore made only in the overlap
* that follows the crossed phase, when each hold node has run exactly one phase
* since the last copy and neither moves. The latch remembers which phase ran
* last, and the transfer gate falls as the straight phase rises.
xmn_lat_s1 last_s crossed VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; NOR latch, minimum, cleared by the crossed phase
xmn_lat_s2 last_s last_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_lat_s1 lat_s crossed VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; two in series, doubled ratio
xmp_lat_s2 last_s last_c lat_s VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_lat_c1 last_c straight VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; mirror half, cleared by the straight phase
xmn_lat_c2 last_c last_s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_lat_c1 lat_c straight VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_lat_c2 last_c last_s lat_c VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_nor_t1 transfer straight nor_t_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; parallel pull-down, minimum
xmn_nor_t2 transfer crossed nor_t_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmn_nor_t4 transfer last_s nor_t_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same, holds the overlap after the straight phase
xmn_nor_t3 nor_t_foot EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same, in series with all three
xmp_nor_t4 nor_t4 last_s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; three in series, as the sense gates
xmp_nor_t1 nor_t straight nor_t4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_nor_t2 transfer crossed nor_t VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same, last to turn on, nearest the output
xmp_nor_t3 transfer EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum ratio
xmn_inv_t transfer_n transfer VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, two gate loads
xmp_inv_t transfer_n transfer VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum ratio
xmn_tr_p copy_p transfer store_p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; under 100 kohm near VREF at cold, settles 0.5 pF within the 300 ns overlap
xmp_tr_p copy_p transfer_n store_p VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same
xmn_tr_n copy_n transfer store_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same
xmp_tr_n copy_n transfer_n store_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same
xc_copy_p copy_p VSS cap_cmim w=18u l=18u ; 0.49 pF, a quarter of the hold capacitor
xc_copy_n copy_n VSS cap_cmim w=18u l=18u ; same

* reset to zero correction while EN is low
* The sense nodes meet VREF too, so that none is left to its switches'
* leakage, and the copies follow the hold nodes through the transfer
* switches.
xmn_reset_p store_p en_n VREF VREF sg13_lv_nmos w=1u l=0.13u ng=1 ; body on VREF, on at cold with EN low
xmn_reset_n store_n en_n VREF VREF sg13_lv_nmos w=1u l=0.13u ng=1 ; same
xmn_reset_sp sense_p en_n VREF VREF sg13_lv_nmos w=1u l=0.13u ng=1 ; unit of the hold reset, drawn in its row
xmn_reset_sn sense_n en_n VREF VREF sg13_lv_nmos w=1u l=0.13u ng=1 ; same

* gm3
* The pair runs in weak inversion on two units of the tail mirror. The
* correction needs up to 47 nA between the sides at fast, which leaves 14 mV
* between the hold nodes, and the triangle at OUT is a quarter of that.
* The gates are crossed, because a triangle that falls over the straight
* phase needs more current in FOLDN.
xmp_g3_tail1 g3_tail VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; unit of the tail mirror, 100 nA
xmp_g3_tail2 g3_tail VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; same
xmp_g3_p drain_p copy_n g3_tail g3_tail sg13_lv_pmos w=20u l=5u ng=2 ; weak inversion at 100 nA, 100 um2 for 1/f at 4 kHz
xmp_g3_n drain_n copy_p g3_tail g3_tail sg13_lv_pmos w=20u l=5u ng=2 ; same

* returned tail
* Each side sinks one unit of the folding-sink gate, so the pair's 200 nA
* leaves the folding nodes as it came and the diode level holds.
xmn_ret_p return_p VBN VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; unit of the folding-sink gate, 100 nA
xmn_ret_n return_n VBN VSS VSS sg13_lv_nmos w=0.43u l=40u ng=1 ; same

* steering
* HOLD sends the pair's current to VSS and opens both returns, so that the
* folding nodes carry exactly the OTA's own currents.
xmn_st_p FOLDP hold_n drain_p VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; under 50 kohm near 0.3 V
xmn_st_n FOLDN hold_n drain_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_dump_p VSS HOLD drain_p VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_dump_n VSS HOLD drain_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_rs_p FOLDP hold_n return_p VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_rs_n FOLDN hold_n return_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same

.ends ia_rrl
