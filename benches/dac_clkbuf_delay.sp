* dac_clkbuf clock window and delays

.include ../spice/dac_clkbuf.spice
.include ../spice/dac_latch.spice

.param tclk=10n
.csparam digital_supply={vddd}
.csparam period={tclk}

* supply through 1 ohm
vsupplyd supplyd 0 {vddd}
rsupplyd supplyd vddd 1

* clock through 200 ohm, rising at multiples of tclk and falling half-way
vclock clocksource 0 pulse(0 {vddd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})
rclock clocksource clk 200

xdut clk ckp ckn vddd 0 dac_clkbuf

* load each phase with its spine
xspine_ckp ckp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xspine_ckn ckn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* toggle the data 1 ns after every rising edge, half the latches in each direction
vdata_up up_source 0 pulse(0 {vddd} 1n 150p 150p {tclk-150p} {2*tclk})
vdata_down down_source 0 pulse({vddd} 0 1n 150p 150p {tclk-150p} {2*tclk})
rdata_up up_source up 500
rdata_down down_source down 500

* load both phases with the twelve latches of the row
xlatch0 up ckp ckn q0 qb0 vddd 0 dac_latch
xlatch1 down ckp ckn q1 qb1 vddd 0 dac_latch
xlatch2 up ckp ckn q2 qb2 vddd 0 dac_latch
xlatch3 down ckp ckn q3 qb3 vddd 0 dac_latch
xlatch4 up ckp ckn q4 qb4 vddd 0 dac_latch
xlatch5 down ckp ckn q5 qb5 vddd 0 dac_latch
xlatch6 up ckp ckn q6 qb6 vddd 0 dac_latch
xlatch7 down ckp ckn q7 qb7 vddd 0 dac_latch
xlatch8 up ckp ckn q8 qb8 vddd 0 dac_latch
xlatch9 down ckp ckn q9 qb9 vddd 0 dac_latch
xlatch10 up ckp ckn q10 qb10 vddd 0 dac_latch
xlatch11 down ckp ckn q11 qb11 vddd 0 dac_latch

* start each latch holding its data's first value
.ic v(xlatch0.m)=0 v(xlatch0.mb)={vddd} v(q0)=0 v(qb0)={vddd}
.ic v(xlatch1.m)={vddd} v(xlatch1.mb)=0 v(q1)={vddd} v(qb1)=0
.ic v(xlatch2.m)=0 v(xlatch2.mb)={vddd} v(q2)=0 v(qb2)={vddd}
.ic v(xlatch3.m)={vddd} v(xlatch3.mb)=0 v(q3)={vddd} v(qb3)=0
.ic v(xlatch4.m)=0 v(xlatch4.mb)={vddd} v(q4)=0 v(qb4)={vddd}
.ic v(xlatch5.m)={vddd} v(xlatch5.mb)=0 v(q5)={vddd} v(qb5)=0
.ic v(xlatch6.m)=0 v(xlatch6.mb)={vddd} v(q6)=0 v(qb6)={vddd}
.ic v(xlatch7.m)={vddd} v(xlatch7.mb)=0 v(q7)={vddd} v(qb7)=0
.ic v(xlatch8.m)=0 v(xlatch8.mb)={vddd} v(q8)=0 v(qb8)={vddd}
.ic v(xlatch9.m)={vddd} v(xlatch9.mb)=0 v(q9)={vddd} v(qb9)=0
.ic v(xlatch10.m)=0 v(xlatch10.mb)={vddd} v(q10)=0 v(qb10)={vddd}
.ic v(xlatch11.m)={vddd} v(xlatch11.mb)=0 v(q11)={vddd} v(qb11)=0

.control
save v(clk) v(ckp) v(ckn) v(q0) v(q1)
tran 5p 36n 0 5p

* time both phases against the pin on rising and falling edges 1 to 3
* A failed measure keeps its old value, so each one is cleared first and checked after.
let half = digital_supply / 2
let end_worst = 0
let ckp_worst = 0
let fall_worst = 0
let open_worst = 0
foreach edge 1 2 3
  let pin_at = -1
  let ckp_at = -1
  let ckn_at = -1
  meas tran pin_at when v(clk)=$&half rise=$edge
  if pin_at < 0
    echo "dac_clkbuf_delay: rising CLK edge $edge not found"
    quit 1
  end
  meas tran ckp_at when v(ckp)=$&half rise=1 td=$&pin_at
  meas tran ckn_at when v(ckn)=$&half fall=1 td=$&pin_at
  if ckp_at < pin_at
    echo "dac_clkbuf_delay: CKP rise after edge $edge not found"
    quit 1
  end
  if ckn_at < pin_at
    echo "dac_clkbuf_delay: CKN fall after edge $edge not found"
    quit 1
  end
  let end_ns = 1e9 * (ckn_at - pin_at)
  let ckp_ns = 1e9 * (ckp_at - pin_at)
  let open_ns = 1e9 * (ckn_at - ckp_at)
  echo "dac_clkbuf_delay: rising edge $edge, CKP rises $&ckp_ns ns and CKN falls $&end_ns ns after the pin"
  if end_ns > end_worst
    let end_worst = end_ns
  end
  if ckp_ns > ckp_worst
    let ckp_worst = ckp_ns
  end
  if open_ns > open_worst
    let open_worst = open_ns
  end

  let pin_at = -1
  let ckn_at = -1
  meas tran pin_at when v(clk)=$&half fall=$edge
  if pin_at < 0
    echo "dac_clkbuf_delay: falling CLK edge $edge not found"
    quit 1
  end
  meas tran ckn_at when v(ckn)=$&half rise=1 td=$&pin_at
  if ckn_at < pin_at
    echo "dac_clkbuf_delay: CKN rise after edge $edge not found"
    quit 1
  end
  let fall_ns = 1e9 * (ckn_at - pin_at)
  echo "dac_clkbuf_delay: falling edge $edge, CKN rises $&fall_ns ns after the pin"
  if fall_ns > fall_worst
    let fall_worst = fall_ns
  end
end

* check that the latches took their data at falling edges 1 and 2, just before the next one
* The rising data is low at odd falling edges and high at even ones.
foreach edge 1 2
  let check_at = ($edge + 1.5) * period - 0.2n
  let q_up = -10
  let q_down = -10
  meas tran q_up find v(q0) at=$&check_at
  meas tran q_down find v(q1) at=$&check_at
  if q_up < -1
    echo "dac_clkbuf_delay: no level on Q of latch 0 after falling edge $edge"
    quit 1
  end
  if q_down < -1
    echo "dac_clkbuf_delay: no level on Q of latch 1 after falling edge $edge"
    quit 1
  end
  let up_low = $edge - 2 * floor($edge / 2)
  let wrong = 0
  if up_low = 1
    if q_up > half
      let wrong = 1
    end
    if q_down < half
      let wrong = 1
    end
  else
    if q_up < half
      let wrong = 1
    end
    if q_down > half
      let wrong = 1
    end
  end
  if wrong > 0
    echo "dac_clkbuf_delay: a latch missed its data at falling edge $edge"
    quit 1
  end
end

echo "window_end_ns = $&end_worst"
echo "ckp_rise_ns = $&ckp_worst"
echo "window_ns = $&open_worst"
echo "fall_delay_ns = $&fall_worst"
.endc
