* Intcia clock phases and control buffers

.subckt ia_clock CLK EN HOLDD SHORTD SETTLED PARKD STEPD STEPBD ACQUIRED CLKB PV PVB PI PIB
+ SHORT SETTLE PARK STEP STEPB HOLD ACQUIRE VDD VSS

* Clock input NOR
* CLK arrives through the source impedance of the pin with 100 ns edges, so
* the input stage uses 0.5 um channels to keep the crowbar current small. It
* has no hysteresis, because the regenerative snap of a Schmitt stage stopped
* the transient with a time step too small. EN low opens the header and holds
* clock_n low, so CLKB rests high and EN rising never gives the logic a clock
* edge. The EN input NMOS is two short devices in series, because a long NMOS
* leaks more in this kit, not less (3.3 nA at 0.5 um with EN low at fast and
* 70 C, under 0.1 nA for the pair).
XMN0 enable_n EN enable_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; series pair limits crowbar on the slow EN edges, trip near mid-supply
XMN42 enable_foot EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same
XMP0 enable_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; long channel limits crowbar, trip at 0.59 V at tt
XMN1 clock_n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; long channel limits crowbar on 100 ns edges
XMN3 clock_n enable_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ; only holds clock_n low while EN is low
XMP1 clock_n CLK input_p VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ; twice the NMOS width, in series with the header
XMP3 input_p enable_n VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ; EN header, as wide as MP1 so it adds little resistance
XCw_enable_n enable_n VSS cparasitic c=2f ; short local net
XCw_clock_n clock_n VSS cparasitic c=4f ; short run to three gate inputs
XCw_input_p input_p VSS cparasitic c=1f ; inside the stack

* Logic clock driver
XMN5 CLKB clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 0.2 pF and the bridge in under 20 ns at cold
XMP5 CLKB clock_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS for equal edges

* Hold inverter
XMN6 hold_n HOLDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, two gate loads
XMP6 hold_n HOLDD VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of the minimum ratio for a mid-supply trip point, 0.2 um as in the control buffers
XCw_hold_n hold_n VSS cparasitic c=3f ; to the NAND3 and the HOLD driver

* Phase request NAND3
* The crossed phase is requested only while CLK is low, EN is high and HOLDD
* is low. Every other case requests the straight phase, which is the held state.
XMN7 straight_request clock_n request_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; three in series, doubled width keeps edges near an inverter's
XMN8 request_mid EN request_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as MN7
XMN9 request_foot hold_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same as MN7
XMP7 straight_request clock_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up, one device is enough
XMP8 straight_request EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as MP7
XMP9 straight_request hold_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as MP7
XMN10 crossed_request straight_request VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, two gate loads
XMP10 crossed_request straight_request VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; off with EN low, sized as MP6
XCw_straight_request straight_request VSS cparasitic c=3f ; runs to both halves of the phase core
XCw_crossed_request crossed_request VSS cparasitic c=3f ; runs to both halves of the phase core
XCw_request_mid request_mid VSS cparasitic c=1f ; inside the stack
XCw_request_foot request_foot VSS cparasitic c=1f ; inside the stack

* Non-overlap core, straight half
XMN11 straight_core crossed_request VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, drives three small gates
XMN12 straight_core crossed_delayed VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as MN11
XMP11 straight_core crossed_request straight_pullup VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair, doubled for the stack
XMP12 straight_pullup crossed_delayed VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as MP11
XCw_straight_core straight_core VSS cparasitic c=3f ; feeds the delay and two drivers
XCw_straight_pullup straight_pullup VSS cparasitic c=1f ; inside the stack

* Non-overlap core, crossed half
XMN13 crossed_core straight_request VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; mirror of MN11
XMN14 crossed_core straight_delayed VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; mirror of MN12
XMP13 crossed_core straight_request crossed_pullup VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; mirror of MP11
XMP14 crossed_pullup straight_delayed VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; mirror of MP12
XCw_crossed_core crossed_core VSS cparasitic c=3f ; feeds the delay and two drivers
XCw_crossed_pullup crossed_pullup VSS cparasitic c=1f ; inside the stack

* Gap delay of the straight half
* A long PMOS charges a MIM capacitor after the core falls, which sets the
* non-overlap gap. The NMOS resets the ramp at once, so that only the falling
* edge is delayed. With EN low the straight half rests with its ramp at VSS,
* and MN16 would leak 3.7 nA with the whole supply across it, so EN opens its
* foot. The crossed half has the same foot with its gate at VDD, so that both
* gaps stay equal.
XMP15 straight_ramp straight_core VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ; weak pull-up, about 0.7 uA sets the gap with the MIM
XMN15 straight_ramp straight_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast reset of the ramp within one gap
XC1 straight_ramp VSS cap_cmim w=17u l=17u ; about 0.44 pF, with MP15 a gap near 300 ns at tt
XMN16 straight_delayed straight_ramp straight_foot VSS sg13_lv_nmos w=0.15u l=1u ng=1 ; long channel limits crowbar on the slow ramp
XMP16 straight_delayed straight_ramp VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ; long channel limits crowbar on the slow ramp
XMN43 straight_foot EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; enable foot, short and twice as wide as MN16 so the trip point barely moves
XCw_straight_ramp straight_ramp VSS cparasitic c=3f ; short strap to the MIM
XCw_straight_delayed straight_delayed VSS cparasitic c=4f ; runs back across the core

* Gap delay of the crossed half
XMP17 crossed_ramp crossed_core VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ; mirror of MP15
XMN17 crossed_ramp crossed_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; mirror of MN15
XC2 crossed_ramp VSS cap_cmim w=17u l=17u ; mirror of C1
XMN18 crossed_delayed crossed_ramp crossed_foot VSS sg13_lv_nmos w=0.15u l=1u ng=1 ; mirror of MN16
XMP18 crossed_delayed crossed_ramp VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ; mirror of MP16
XMN44 crossed_foot VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; always on, matches MN43
XCw_crossed_ramp crossed_ramp VSS cparasitic c=3f ; short strap to the MIM
XCw_crossed_delayed crossed_delayed VSS cparasitic c=4f ; runs back across the core

* Phase predrivers
XMN19 straight_core_n straight_core VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one driver gate load
XMP19 straight_core_n straight_core VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; off with EN low, sized as MP6
XMN20 crossed_core_n crossed_core VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one driver gate load
XMP20 crossed_core_n crossed_core VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; same as MP19
XCw_straight_core_n straight_core_n VSS cparasitic c=2f ; short local net
XCw_crossed_core_n crossed_core_n VSS cparasitic c=2f ; short local net

* Voltage chopper drivers
XMN21 PV straight_core_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 1 pF of switch gates in about 20 ns at cold
XMP21 PV straight_core_n VDD VDD sg13_lv_pmos w=1.7u l=0.2u ng=1 ; drive of 1.2/0.13 at cold for equal edges, a third of its leakage
XMN22 PVB crossed_core_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same load as PV
XMP22 PVB crossed_core_n VDD VDD sg13_lv_pmos w=1.7u l=0.2u ng=1 ; same load as PV

* Current chopper drivers
* PI and PIB are the complements of the crossed and straight cores, so they
* overlap for exactly the gap of the voltage chopper. EN low holds both low
* through the NAND gates, which opens the demodulating chopper of ia_ota. The
* NMOS cascodes there have VCN at VSS and the diode and stage1 lines at VDD,
* and with one pair of chopper switches closed they leaked 22 nA into the
* folding nodes at fast and 70 C.
XMN38 crossed_gate crossed_core_n crossed_gate_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; two in series, doubled from minimum
XMN39 crossed_gate_foot EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
XMP38 crossed_gate crossed_core_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up, on with EN low
XMP39 crossed_gate EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same
XMN40 straight_gate straight_core_n straight_gate_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; mirror of MN38
XMN41 straight_gate_foot EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; same
XMP40 straight_gate straight_core_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same
XMP41 straight_gate EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same
XMN23 PI crossed_gate VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 1 pF of switch gates in about 20 ns at cold
XMP23 PI crossed_gate VDD VDD sg13_lv_pmos w=1.7u l=0.2u ng=1 ; as MP21
XMN24 PIB straight_gate VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same load as PI
XMP24 PIB straight_gate VDD VDD sg13_lv_pmos w=1.7u l=0.2u ng=1 ; same load as PI
XCw_crossed_gate crossed_gate VSS cparasitic c=2f ; short local net
XCw_straight_gate straight_gate VSS cparasitic c=2f ; short local net
XCw_crossed_gate_foot crossed_gate_foot VSS cparasitic c=1f ; inside the stack
XCw_straight_gate_foot straight_gate_foot VSS cparasitic c=1f ; inside the stack

* Control buffers
* Every control line is buffered twice, so that no bridge or logic output
* drives a switch gate and the polarity is kept. Each buffer PMOS has a 0.2 um
* channel at 1.4 times the width, which keeps its drive at cold and cuts its
* leakage with EN low to a third.
XMN25 short_n SHORTD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one gate load
XMP25 short_n SHORTD VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of a minimum ratio
XMN26 SHORT short_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 0.2 pF of switch gates in about 15 ns at cold
XMP26 SHORT short_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XMN27 settle_n SETTLED VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one gate load
XMP27 settle_n SETTLED VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of a minimum ratio
XMN28 SETTLE settle_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 0.2 pF of switch gates in about 15 ns at cold
XMP28 SETTLE settle_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XMN29 park_n PARKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one gate load
XMP29 park_n PARKD VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of a minimum ratio
XMN30 PARK park_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 0.2 pF of switch gates in about 15 ns at cold
XMP30 PARK park_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XMN31 step_n STEPD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one gate load
XMP31 step_n STEPD VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of a minimum ratio
XMN32 STEP step_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 0.2 pF of gates in about 15 ns at cold
XMP32 STEP step_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XMN33 stepb_n STEPBD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one gate load
XMP33 stepb_n STEPBD VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of a minimum ratio
XMN34 STEPB stepb_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 0.2 pF of gates in about 15 ns at cold
XMP34 STEPB stepb_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XMN35 HOLD hold_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; up to 0.2 pF of ripple-loop gates in about 15 ns at cold
XMP35 HOLD hold_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XMN36 acquire_n ACQUIRED VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one gate load
XMP36 acquire_n ACQUIRED VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 ; drive of a minimum ratio
XMN37 ACQUIRE acquire_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; up to 0.2 pF of ripple-loop gates in about 15 ns at cold
XMP37 ACQUIRE acquire_n VDD VDD sg13_lv_pmos w=0.85u l=0.2u ng=1 ; drive of twice the NMOS for equal edges
XCw_short_n short_n VSS cparasitic c=2f ; short local net
XCw_settle_n settle_n VSS cparasitic c=2f ; short local net
XCw_park_n park_n VSS cparasitic c=2f ; short local net
XCw_step_n step_n VSS cparasitic c=2f ; short local net
XCw_stepb_n stepb_n VSS cparasitic c=2f ; short local net
XCw_acquire_n acquire_n VSS cparasitic c=2f ; short local net

.ends ia_clock
