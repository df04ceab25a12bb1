* dac_driver gate crossing and clock-to-switch delay

.include ../spice/dac_latch.spice
.include ../spice/dac_clkbuf.spice

.param tclk=10n
.csparam analog_supply={vdd}
.csparam digital_supply={vddd}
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
xroute_ckp ckp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xroute_ckn ckn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* data through 500 ohm, toggled 1 ns after every rising edge
vdata datasource 0 pulse(0 {vddd} {tclk+1n} 150p 150p {tclk-150p} {2*tclk})
rdata datasource d 500
rdata_load datasource d_load 500

* latch feeding the driver, with the routes between them
xlatch d ckp ckn q qb vddd 0 dac_latch
xroute_q q 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xroute_qb qb 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* driver under test into its switch pair and gate routes
xdut q qb sn sp vdda 0 dac_driver
xroute_sn sn 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xroute_sp sp 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xswitchn outn sn tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xswitchp outp sp tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
itail tail 0 125u
rloadn vdda outn 400
rloadp vdda outp 400

* the other eleven latches on the clock lines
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
.ic v(xlatch.m)=0 v(xlatch.mb)={vddd} v(q)=0 v(qb)={vddd}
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
save v(clk) v(sn) v(sp) v(tail)
tran 5p 50n 0 5p

* check that the driver holds the starting state until the first falling edge
let high = 0.9 * analog_supply
let low = 0.1 * analog_supply
let sn_start = -1
let sp_start = -1
meas tran sn_start find v(sn) at=14.5n
meas tran sp_start find v(sp) at=14.5n
if sn_start < 0 | sp_start < 0
  echo "dac_driver_crossing: no starting state"
  quit 1
end
if sn_start > low | sp_start < high
  echo "dac_driver_crossing: the driver did not start with SN low and SP high"
  quit 1
end

* time the gate crossing against the falling CLK at the pin, on the four edges
* SN rises on edges 1 and 3 and falls on edges 2 and 4. A failed measure keeps its old value, so
* each one is cleared first and checked after.
set missing = 1e30
let half = digital_supply / 2
let gates = v(sn) - v(sp)
let level_least = 10
let level_most = 0
let delay_most = 0
let tail_least = 10
foreach edge 1 2 3 4
  let pin_at = $missing
  meas tran pin_at when v(clk)=$&half fall=$edge
  if pin_at >= $missing
    echo "dac_driver_crossing: falling CLK edge $edge not found"
    quit 1
  end
  let crossing = $missing
  let crossing_level = $missing
  meas tran crossing when gates=0 cross=1 td=$&pin_at
  meas tran crossing_level find v(sn) at=$&crossing
  if crossing >= $missing | crossing_level >= $missing
    echo "dac_driver_crossing: no gate crossing after edge $edge"
    quit 1
  end

  * check that SN follows the bit taken at this edge, half a period later
  let check_at = pin_at + period / 2 - 1n
  let sn_then = $missing
  let sp_then = $missing
  meas tran sn_then find v(sn) at=$&check_at
  meas tran sp_then find v(sp) at=$&check_at
  if sn_then >= $missing | sp_then >= $missing
    echo "dac_driver_crossing: no state after edge $edge"
    quit 1
  end
  let sn_rises = $edge - 2 * floor($edge / 2)
  if sn_rises = 1
    if sn_then < high | sp_then > low
      echo "dac_driver_crossing: SN is not high and SP low after edge $edge"
      quit 1
    end
  else
    if sn_then > low | sp_then < high
      echo "dac_driver_crossing: SN is not low and SP high after edge $edge"
      quit 1
    end
  end

  * take the tail's lowest point while the pair changes over
  let until = pin_at + 2n
  let tail_low = $missing
  meas tran tail_low min v(tail) from=$&pin_at to=$&until
  if tail_low >= $missing
    echo "dac_driver_crossing: no tail minimum after edge $edge"
    quit 1
  end

  let level = crossing_level / analog_supply
  let delay_ns = 1e9 * (crossing - pin_at)
  echo "dac_driver_crossing: edge $edge, crossing at $&level of VDDA, $&delay_ns ns after the pin, tail down to $&tail_low V"
  if level < level_least
    let level_least = level
  end
  if level > level_most
    let level_most = level
  end
  if delay_ns > delay_most
    let delay_most = delay_ns
  end
  if tail_low < tail_least
    let tail_least = tail_low
  end
end
echo "crossing_fraction = $&level_least"
echo "crossing_fraction_max = $&level_most"
echo "clock_to_crossing_ns = $&delay_most"
echo "tail_min_v = $&tail_least"
.endc
