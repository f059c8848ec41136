* Bench environment

* supplies and references
* The IREF pin carries 1 pF of pad and routing. With the bare current source
* alone, ngspice stopped at cold with a time step too small on node IREF.
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 100n
cpin_iref iref 0 1p
vrefsrc vref_src 0 {vdd/2}
rvref vref_src vref 1k

* chopping clock and enable, with real edges
vclk clk_src 0 pulse(0 {vdd} 20u 100n 100n {0.5/fchop-100n} {1/fchop})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ten} 0 {ten+1u} {vdd})
ren en_src en 1k

* electrode sources and models
vcm cm 0 {vdd/2}
vinp1 inp_src inp_mid sin(0 {amp1/2} {freq1})
vinp2 inp_mid cm sin(0 {amp2/2} {freq2})
vinn1 inn_src inn_mid sin(0 {-amp1/2} {freq1})
vinn2 inn_mid cm sin(0 {-amp2/2} {freq2})
relectp inp_src inp 51k
celectp inp_src inp 47n
relectn inn_src inn 51k
celectn inn_src inn 47n

* sampling load
cload out 0 2p

* mode pins
rtm1 tm1_src tm1 1k
rtm0 tm0_src tm0 1k

