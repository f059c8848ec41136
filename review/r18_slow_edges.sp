Intcia clock and enable edges at slow with plain sources
.param fchop=4k ten=50u
.include $ROOT/cells/intcia.sp

* supplies and references
* VDD and the common mode are zero-amplitude SIN sources, and the electrodes
* tie straight to the common mode with no tone source.
vdd vdd 0 sin({vdd} 0 1k)
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
vrefsrc vref_src 0 {vdd/2}
rvref vref_src vref 1k

* clock and enable, EN falling at 4.1 ms
vclk clk_src 0 pulse(0 {vdd} 20u 100n 100n {0.5/fchop-100n} {1/fchop})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ten} 0 {ten+1u} {vdd} 4.1m {vdd} 4.101m 0)
ren en_src en 1k

* electrode sources of zero amplitude on the common mode
vcm cm 0 sin({vdd/2} 0 1k)
vinp inp_src cm sin(0 0 100)
vinn inn_src cm sin(0 0 100)
relectp inp_src inp 51k
celectp inp_src inp 47n
relectn inn_src inn 51k
celectn inn_src inn 47n

* sampling load
cload out 0 2p

* normal mode, then test-step mode from 4.04 ms
vtm1 tm1_src 0 pwl(0 0 4.04m 0 4.041m {vdd})
vtm0 tm0_src 0 pwl(0 0 4.04m 0 4.041m {vdd})
rtm1 tm1_src tm1 1k
rtm0 tm0_src tm0 1k

* The instance follows the sources on purpose. In this order the circuit of
* 4a6a9d9 stopped at slow 30 ns into the falling CLK edge at 3.895 ms.
xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(iref) v(en)
* Limit steps to 1 us, as in the chopping benches
tran 1u 4.4m 0 1u
let r18_end_ms = 1e3*time[length(time)-1]
print r18_end_ms
.endc
.end
