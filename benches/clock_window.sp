* Latch window at the rising clock edge

.include ../spice/dac_core.spice
.include bench.spice

* RST_N is not used by the core, so its second assertion lies past the run
.param tclk=10n tedge=20n codes=4 latency=0.5 reassert=1

* toggle every bit on every cycle, neighbours in opposite directions
vdata7 data7 0 pulse(0 {vddd} 1n 150p 150p {tclk-150p} {2*tclk})
vdata6 data6 0 pulse({vddd} 0 1n 150p 150p {tclk-150p} {2*tclk})
vdata5 data5 0 pulse(0 {vddd} 1n 150p 150p {tclk-150p} {2*tclk})
vdata4 data4 0 pulse({vddd} 0 1n 150p 150p {tclk-150p} {2*tclk})
vdata3 data3 0 pulse(0 {vddd} 1n 150p 150p {tclk-150p} {2*tclk})
vdata2 data2 0 pulse({vddd} 0 1n 150p 150p {tclk-150p} {2*tclk})
vdata1 data1 0 pulse(0 {vddd} 1n 150p 150p {tclk-150p} {2*tclk})
vdata0 data0 0 pulse({vddd} 0 1n 150p 150p {tclk-150p} {2*tclk})

xdut vdda vddd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vg vg dac_core

.control
save v(clk) v(xdut.ckp) v(xdut.ckn)
tran 5p $&stop 0 5p

* time both latch clocks against the pin on rising edges 2 to 5
* A failed measure keeps its old value, so each one is cleared first and checked after.
let half = digital_supply / 2
let window_end = 0
let window = 0
foreach edge 2 3 4 5
  let pin_at = -1
  let ckp_at = -1
  let ckn_at = -1
  meas tran pin_at when v(clk)=$&half rise=$edge
  if pin_at < 0
    echo "clock_window: CLK rising edge $edge not found"
    quit 1
  end
  meas tran ckp_at when v(xdut.ckp)=$&half rise=1 td=$&pin_at
  meas tran ckn_at when v(xdut.ckn)=$&half fall=1 td=$&pin_at
  if ckp_at < pin_at
    echo "clock_window: CKP rise after edge $edge not found"
    quit 1
  end
  if ckn_at < pin_at
    echo "clock_window: CKN fall after edge $edge not found"
    quit 1
  end
  let end_ns = 1e9 * (ckn_at - pin_at)
  let open_ns = 1e9 * (ckn_at - ckp_at)
  echo "clock_window: edge $edge, CKP rises $&open_ns ns before CKN falls, $&end_ns ns after the pin"
  if end_ns > window_end
    let window_end = end_ns
  end
  if open_ns > window
    let window = open_ns
  end
end
echo "window_end_ns = $&window_end"
echo "window_ns = $&window"
.endc
