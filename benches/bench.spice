* Bench conditions

* defaults
* VDDD has no default here, because a later .param would override the corner's value. The
* latency and the second assertion of RST_N (reassert) are defined once, in each stimulus
* file, so that no deck holds two values of one parameter.
.param supplystart=1 referencestart=1 ramp=1n

* schedule shared with the extractors
.param first={tedge+latency*tclk} delay=9.5n
.csparam first={first}
.csparam period={tclk}
.csparam delay={delay}
.csparam digital_supply={vddd}
.csparam analog_supply={vdd}
.csparam stop={first+codes*tclk}

* supplies through 1 ohm
vsupplya supplya 0 pwl(0 {vdd*supplystart} {ramp} {vdd})
rsupplya supplya vdda 1
vsupplyd supplyd 0 pwl(0 {vddd*supplystart} {ramp} {vddd})
rsupplyd supplyd vddd 1

* clock through 200 ohm, 50 % points on multiples of tclk (rising) and half-way (falling)
vclock clocksource 0 pulse(0 {vddd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})
rclock clocksource clk 200

* reset preamble, released 1 ns after the first rising edge, asserted again at reassert
vreset resetsource 0 pwl(0 0 {tclk+1n} 0 {tclk+1.15n} {vddd} {reassert} {vddd} {reassert+0.15n} 0)
rreset resetsource rst_n 500

* reference current with 1 Mohm and 1 pF of source impedance
* The source gives 25.7 uA, so that 25 uA reaches the pin at about 0.7 V and the rest
* flows in the 1 Mohm (24.95 to 25.07 uA over pin voltages of 0.63 to 0.75 V).
ireference 0 iref pwl(0 {25.7u*referencestart} {ramp} 25.7u)
rreference iref 0 1meg
creference iref 0 1p

* data through 500 ohm
rdata7 data7 d7 500
rdata6 data6 d6 500
rdata5 data5 d5 500
rdata4 data4 d4 500
rdata3 data3 d3 500
rdata2 data2 d2 500
rdata1 data1 d1 500
rdata0 data0 d0 500

* next-stage load, 1 pF on each output
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
