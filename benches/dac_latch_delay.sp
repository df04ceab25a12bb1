* dac_latch clock-to-output delay

.include ../spice/dac_latch.spice
.include ../spice/dac_clkbuf.spice
.include ../spice/dac_driver.spice

.param tclk=10n
.csparam digital_supply={vddd}
.csparam analog_supply={vdd}
.csparam period={tclk}

* supplies through 1 ohm
vsupplya supplya 0 {vdd}
rsupplya supplya vdda 1
vsupplyd supplyd 0 {vddd}
rsupplyd supplyd vddd 1

* clock through 200 ohm into the clock buffer, rising at multiples of tclk and falling half-way
vclock clocksource 0 pulse(0 {vddd} {tclk-50p} 100p 100p {tclk/2-100p} {tclk})
rclock clocksource clk 200
xclock clk ckp ckn vddd 0 dac_clkbuf

* data through 500 ohm, toggled 1 ns after every rising edge
vdata datasource 0 pulse(0 {vddd} {tclk+1n} 150p 150p {tclk-150p} {2*tclk})
rdata datasource d 500
rdata_load datasource d_load 500

* latch under test with its route loads, driver and switch pair
xdut d ckp ckn q qb vddd 0 dac_latch
xroute_q q 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb qb 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdriver q qb sn sp vdda 0 dac_driver
xroute_sn sn 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp sp 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
vout out 0 {vdd-0.2}
itail tail 0 125u
xswitchn out sn tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xswitchp out sp tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* the other eleven latches of the row on the clock lines, all taking the same data
* The clock spine is drawn inside the latch, so the twelve copies carry the whole spine and no
* estimated spine load is added here.
xload1 d_load ckp ckn q1 qb1 vddd 0 dac_latch
xload2 d_load ckp ckn q2 qb2 vddd 0 dac_latch
xload3 d_load ckp ckn q3 qb3 vddd 0 dac_latch
xload4 d_load ckp ckn q4 qb4 vddd 0 dac_latch
xload5 d_load ckp ckn q5 qb5 vddd 0 dac_latch
xload6 d_load ckp ckn q6 qb6 vddd 0 dac_latch
xload7 d_load ckp ckn q7 qb7 vddd 0 dac_latch
xload8 d_load ckp ckn q8 qb8 vddd 0 dac_latch
xload9 d_load ckp ckn q9 qb9 vddd 0 dac_latch
xload10 d_load ckp ckn q10 qb10 vddd 0 dac_latch
xload11 d_load ckp ckn q11 qb11 vddd 0 dac_latch

* start every latch holding a zero, as D is before its first rise
.ic v(xdut.m)=0 v(xdut.mb)={vddd} v(q)=0 v(qb)={vddd}
.ic v(xload1.m)=0 v(xload1.mb)={vddd} v(q1)=0 v(qb1)={vddd}
.ic v(xload2.m)=0 v(xload2.mb)={vddd} v(q2)=0 v(qb2)={vddd}
.ic v(xload3.m)=0 v(xload3.mb)={vddd} v(q3)=0 v(qb3)={vddd}
.ic v(xload4.m)=0 v(xload4.mb)={vddd} v(q4)=0 v(qb4)={vddd}
.ic v(xload5.m)=0 v(xload5.mb)={vddd} v(q5)=0 v(qb5)={vddd}
.ic v(xload6.m)=0 v(xload6.mb)={vddd} v(q6)=0 v(qb6)={vddd}
.ic v(xload7.m)=0 v(xload7.mb)={vddd} v(q7)=0 v(qb7)={vddd}
.ic v(xload8.m)=0 v(xload8.mb)={vddd} v(q8)=0 v(qb8)={vddd}
.ic v(xload9.m)=0 v(xload9.mb)={vddd} v(q9)=0 v(qb9)={vddd}
.ic v(xload10.m)=0 v(xload10.mb)={vddd} v(q10)=0 v(qb10)={vddd}
.ic v(xload11.m)=0 v(xload11.mb)={vddd} v(q11)=0 v(qb11)={vddd}

.control
save v(clk) v(q) v(qb) v(sn) v(sp)
tran 5p 50n 0 20p

* time both outputs and the switch gates' crossing against the falling CLK at the pin
* Q rises on edges 1 and 3 and falls on edges 2 and 4. A failed measure keeps its old value, so
* each one is cleared first and checked after.
let half = digital_supply / 2
let gate_gap = v(sn) - v(sp)
let rise_worst = 0
let fall_worst = 0
let lag_least = 1
let lag_most = 0
let rise_q = 0
let rise_qb = 0
let crossing_worst = 0
let crossing_lowest = 1
foreach edge 1 2 3 4
  let pin_at = -1
  meas tran pin_at when v(clk)=$&half fall=$edge
  if pin_at < 0
    echo "dac_latch_delay: falling CLK edge $edge not found"
    quit 1
  end
  let q_at = -1
  let qb_at = -1
  meas tran q_at when v(q)=$&half cross=1 td=$&pin_at
  meas tran qb_at when v(qb)=$&half cross=1 td=$&pin_at
  if q_at < pin_at
    echo "dac_latch_delay: Q did not switch after edge $edge"
    quit 1
  end
  if qb_at < pin_at
    echo "dac_latch_delay: QB did not switch after edge $edge"
    quit 1
  end

  * check that Q took the data 4 ns after the edge
  let check_at = pin_at + period / 2 - 1n
  let q_then = -10
  meas tran q_then find v(q) at=$&check_at
  if q_then < -1
    echo "dac_latch_delay: Q not found after edge $edge"
    quit 1
  end
  let q_high = $edge - 2 * floor($edge / 2)
  if q_high = 1
    if q_then < half
      echo "dac_latch_delay: Q is low after edge $edge"
      quit 1
    end
    let rise_at = q_at
    let fall_at = qb_at
  else
    if q_then > half
      echo "dac_latch_delay: Q is high after edge $edge"
      quit 1
    end
    let rise_at = qb_at
    let fall_at = q_at
  end

  * time the switch gates' crossing and its level
  let crossing_at = -1
  meas tran crossing_at when gate_gap=0 cross=1 td=$&pin_at
  if crossing_at < pin_at
    echo "dac_latch_delay: the switch gates did not cross after edge $edge"
    quit 1
  end
  let crossing_v = -1
  meas tran crossing_v find v(sn) at=$&crossing_at
  if crossing_v < 0
    echo "dac_latch_delay: no switch gate level at the crossing after edge $edge"
    quit 1
  end

  * keep the worst of each figure
  let rise_ns = 1e9 * (rise_at - pin_at)
  let fall_ns = 1e9 * (fall_at - pin_at)
  let lag_ns = rise_ns - fall_ns
  let crossing_ns = 1e9 * (crossing_at - pin_at)
  let crossing_fraction = crossing_v / analog_supply
  echo "dac_latch_delay: edge $edge, falling output $&fall_ns ns, rising output $&rise_ns ns, switch gates cross $&crossing_ns ns after the pin"
  if rise_ns > rise_worst
    let rise_worst = rise_ns
  end
  if fall_ns > fall_worst
    let fall_worst = fall_ns
  end
  if lag_ns < lag_least
    let lag_least = lag_ns
  end
  if lag_ns > lag_most
    let lag_most = lag_ns
  end
  if crossing_ns > crossing_worst
    let crossing_worst = crossing_ns
  end
  if crossing_fraction < crossing_lowest
    let crossing_lowest = crossing_fraction
  end
  if q_high = 1
    if rise_ns > rise_q
      let rise_q = rise_ns
    end
  else
    if rise_ns > rise_qb
      let rise_qb = rise_ns
    end
  end
end
let skew = abs(rise_q - rise_qb)
echo "rise_delay_ns = $&rise_worst"
echo "fall_delay_ns = $&fall_worst"
echo "lag_min_ns = $&lag_least"
echo "lag_max_ns = $&lag_most"
echo "direction_skew_ns = $&skew"
echo "crossing_delay_ns = $&crossing_worst"
echo "crossing_fraction = $&crossing_lowest"
.endc
