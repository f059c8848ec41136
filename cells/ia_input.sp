* Intcia input network

.subckt ia_input INP INN VREF PV PVB SHORT STEP STEPB VGP VGN VDD VSS

* local phase inverters
* The chopper and short switches are transmission gates, so every gate
* signal needs its complement here. Each inverter is driven rail to rail.
* The PMOS of these inverters and of the test drivers have a 0.2 um channel
* at 1.4 times the width, which keeps their drive at cold and cuts their
* leakage with EN low to a third.
xmn_inv_short short_n SHORT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic inverter, four small gates
xmp_inv_short short_n SHORT VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for a mid-supply trip
xmn_inv_pv pv_n PV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives two 1.5 um PMOS gates in a few ns
xmp_inv_pv pv_n PV VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for a mid-supply trip
xmn_inv_pvb pvb_n PVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same load as pv_n
xmp_inv_pvb pvb_n PVB VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same load as pv_n

* series switches, open while SHORT is high
* Bodies sit on the electrode terminal (PMOS in its own n-well, NMOS in an
* isolated p-well), so there is no body effect at the VDD/2 common mode.
xmn_series_p inp_sw short_n INP INP sg13_lv_nmos w=4u l=0.13u ng=2 ; static, wide for about 4 kohm at cold so it adds little noise
xmp_series_p inp_sw SHORT INP INP sg13_lv_pmos w=4u l=0.13u ng=2 ; equal to the NMOS, both are weakest near VDD/2
xmn_series_n inn_sw short_n INN INN sg13_lv_nmos w=4u l=0.13u ng=2 ; same as the INP side
xmp_series_n inn_sw SHORT INN INN sg13_lv_pmos w=4u l=0.13u ng=2 ; same as the INP side

* short switches to VREF
xmn_short_p VREF SHORT inp_sw inp_sw sg13_lv_nmos w=1u l=0.13u ng=1 ; only settles Cin plates to VREF, 17 kohm at cold is ample
xmp_short_p VREF short_n inp_sw inp_sw sg13_lv_pmos w=1u l=0.13u ng=1 ; equal to the NMOS
xmn_short_n VREF SHORT inn_sw inn_sw sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the INP side
xmp_short_n VREF short_n inn_sw inn_sw sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the INP side

* input chopper, straight with PV
xmn_chop_pp cin_p PV inp_sw inp_sw sg13_lv_nmos w=1.5u l=0.13u ng=1 ; about 12 kohm at cold near VDD/2, under the 20 kohm limit with margin
xmp_chop_pp cin_p pv_n inp_sw inp_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 ; equal to the NMOS
xmn_chop_nn cin_n PV inn_sw inn_sw sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same
xmp_chop_nn cin_n pv_n inn_sw inn_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same
xmn_chop_pn cin_n PVB inp_sw inp_sw sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same
xmp_chop_pn cin_n pvb_n inp_sw inp_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same
xmn_chop_np cin_p PVB inn_sw inn_sw sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same
xmp_chop_np cin_p pvb_n inn_sw inn_sw sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same

* Cin on the VGP side, top plates on the amplifier input
xc_in_p001 VGP cin_p cap_cmim w=8.115u l=8.115u ; 100 fF unit, 100 of them set Cin to 10 pF
xc_in_p002 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p003 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p004 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p005 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p006 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p007 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p008 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p009 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p010 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p011 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p012 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p013 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p014 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p015 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p016 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p017 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p018 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p019 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p020 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p021 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p022 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p023 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p024 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p025 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p026 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p027 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p028 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p029 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p030 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p031 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p032 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p033 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p034 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p035 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p036 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p037 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p038 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p039 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p040 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p041 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p042 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p043 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p044 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p045 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p046 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p047 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p048 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p049 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p050 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p051 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p052 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p053 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p054 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p055 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p056 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p057 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p058 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p059 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p060 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p061 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p062 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p063 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p064 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p065 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p066 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p067 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p068 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p069 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p070 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p071 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p072 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p073 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p074 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p075 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p076 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p077 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p078 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p079 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p080 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p081 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p082 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p083 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p084 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p085 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p086 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p087 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p088 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p089 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p090 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p091 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p092 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p093 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p094 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p095 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p096 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p097 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p098 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p099 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit
xc_in_p100 VGP cin_p cap_cmim w=8.115u l=8.115u ; same unit

* Cin on the VGN side
xc_in_n001 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit as the VGP side
xc_in_n002 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n003 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n004 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n005 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n006 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n007 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n008 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n009 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n010 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n011 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n012 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n013 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n014 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n015 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n016 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n017 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n018 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n019 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n020 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n021 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n022 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n023 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n024 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n025 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n026 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n027 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n028 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n029 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n030 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n031 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n032 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n033 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n034 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n035 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n036 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n037 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n038 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n039 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n040 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n041 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n042 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n043 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n044 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n045 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n046 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n047 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n048 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n049 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n050 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n051 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n052 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n053 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n054 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n055 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n056 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n057 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n058 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n059 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n060 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n061 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n062 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n063 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n064 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n065 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n066 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n067 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n068 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n069 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n070 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n071 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n072 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n073 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n074 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n075 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n076 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n077 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n078 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n079 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n080 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n081 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n082 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n083 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n084 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n085 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n086 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n087 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n088 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n089 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n090 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n091 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n092 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n093 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n094 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n095 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n096 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n097 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n098 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n099 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit
xc_in_n100 VGN cin_n cap_cmim w=8.115u l=8.115u ; same unit

* test drive for VGP, Dp = STEP PV + STEPB PVB
xmn_aoi_p1 dp_n STEP aoi_p_a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; two in series, doubled from minimum
xmn_aoi_p2 aoi_p_a PV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as its series partner
xmn_aoi_p3 dp_n STEPB aoi_p_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_aoi_p4 aoi_p_b PVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmp_aoi_p1 aoi_p_c STEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; two in series, doubled ratio
xmp_aoi_p2 aoi_p_c PV VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_aoi_p3 dp_n STEPB aoi_p_c VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_aoi_p4 dp_n PVB aoi_p_c VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_drive_p dp dp_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 20 fF of tee in a few ns, rail to rail
xmp_drive_p dp dp_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges

* test drive for VGN, Dn = STEP PVB + STEPB PV
xmn_aoi_n1 dn_n STEP aoi_n_a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; mirror of the VGP drive
xmn_aoi_n2 aoi_n_a PVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_aoi_n3 dn_n STEPB aoi_n_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmn_aoi_n4 aoi_n_b PV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
xmp_aoi_n1 aoi_n_c STEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_aoi_n2 aoi_n_c PVB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_aoi_n3 dn_n STEPB aoi_n_c VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmp_aoi_n4 dn_n PV aoi_n_c VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_drive_n dn dn_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as the VGP drive
xmp_drive_n dn dn_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; same as the VGP drive

* Ctest tee networks, Cu/6 each
* The tee is built from the Cin unit, so Ctest/Cin is set by unit counts and
* does not depend on the plate perimeter.
xc_test_p1 tee_p dp cap_cmim w=8.115u l=8.115u ; series unit from the drive
xc_test_p2 tee_p VSS cap_cmim w=8.115u l=8.115u ; four shunt units
xc_test_p3 tee_p VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_p4 tee_p VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_p5 tee_p VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_p6 VGP tee_p cap_cmim w=8.115u l=8.115u ; series unit into VGP, top plate on VGP
xc_test_n1 tee_n dn cap_cmim w=8.115u l=8.115u ; same tee on the VGN side
xc_test_n2 tee_n VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_n3 tee_n VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_n4 tee_n VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_n5 tee_n VSS cap_cmim w=8.115u l=8.115u ; same unit
xc_test_n6 VGN tee_n cap_cmim w=8.115u l=8.115u ; same unit

* tee reset while the step is off
* The tee nodes sit between capacitor plates only. Tying them to VREF whenever
* STEP and STEPB are both low gives them a DC path and clears the charge that
* a test-step visit leaves, with the drive at VSS at the same time.
* Reset to VREF, not VSS, so that while the step runs each switch gate sits
* half a supply below both of its terminals. Reset to VSS, the off switches
* leaked about 0.1 nA at fast process and 70 C, which took 2.1 to 2.4 % of
* the step. A longer channel leaks more here, because the halo implant lowers
* the threshold of a long LV NMOS (below 0.1 V at L = 1 um, ff, 70 C).
xmn_nor_tee1 tee_reset STEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; parallel pull-down, minimum
xmn_nor_tee2 tee_reset STEPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
xmp_nor_tee1 nor_tee STEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; two in series, doubled ratio
xmp_nor_tee2 tee_reset STEPB nor_tee VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; same
xmn_reset_tee_p tee_p tee_reset VREF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, settles the tee in 5 us at slow and cold, 1.08 V
xmn_reset_tee_n tee_n tee_reset VREF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as the VGP side

* estimated wire loads
xc_inp_sw inp_sw VSS cparasitic c=10f ; wide switches and the short to VREF
xc_inn_sw inn_sw VSS cparasitic c=10f
xc_cin_p cin_p VSS cparasitic c=60f ; bottom plates of 100 units over substrate
xc_cin_n cin_n VSS cparasitic c=60f
xc_vgp VGP VSS cparasitic c=20f ; top plate strap across the array
xc_vgn VGN VSS cparasitic c=20f
xc_tee_p tee_p VSS cparasitic c=4f ; counts as shunt, under 1 % of the four units
xc_tee_n tee_n VSS cparasitic c=4f
xc_dp dp VSS cparasitic c=3f
xc_dn dn VSS cparasitic c=3f
xc_dp_n dp_n VSS cparasitic c=2f
xc_dn_n dn_n VSS cparasitic c=2f
xc_short_n short_n VSS cparasitic c=4f
xc_pv_n pv_n VSS cparasitic c=3f
xc_pvb_n pvb_n VSS cparasitic c=3f
xc_aoi_p_a aoi_p_a VSS cparasitic c=1f
xc_aoi_p_b aoi_p_b VSS cparasitic c=1f
xc_aoi_p_c aoi_p_c VSS cparasitic c=1f
xc_aoi_n_a aoi_n_a VSS cparasitic c=1f
xc_aoi_n_b aoi_n_b VSS cparasitic c=1f
xc_aoi_n_c aoi_n_c VSS cparasitic c=1f
xc_tee_reset tee_reset VSS cparasitic c=2f
xc_nor_tee nor_tee VSS cparasitic c=1f

.ends ia_input
