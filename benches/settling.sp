* Settling and major-carry glitch

.include ../spice/dac_core.spice
.include bench.spice
.include stimulus/settling.spice
.csparam holdperiods={hold}

xdut vdda vddd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vg vg dac_core

.control
save v(outp) v(outn) v(xdut.sn0) v(xdut.sp0)
save v(xdut.xarray.tail0) v(xdut.xarray.tail1) v(xdut.xarray.tail2)
save v(xdut.xarray.tail3) v(xdut.xarray.tail4) v(xdut.xarray.tail5)
save v(xdut.xarray.tail6) v(xdut.xarray.tail7) v(xdut.xarray.tail8)
save v(xdut.xarray.tail9) v(xdut.xarray.tail10) v(xdut.xarray.tail11)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11
  save v(probe_mid{$cell}) v(probe_tail{$cell})
  save @m.xprobe_source{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_cascode{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_switch{$cell}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
save v(probe_outn) v(probe_ln4) v(probe_ln5) v(probe_ln6) v(probe_ln7) v(probe_ln8)
tran 10p $&stop 0 20p

* hand the record to the extractor
set filetype=ascii
write settling.raw v(outp) v(outn)
echo "first = $&first" > schedule.txt
echo "period = $&period" >> schedule.txt
echo "delay = $&delay" >> schedule.txt

* find each measured step's gate crossing and tail minimum
* The steps start at holds 1, 2, 4 and 5 of the sequence. Each measure starts from a value
* that no node reaches, because a measure that misses its event keeps its old value.
set missing = 1e30
let gates = v(xdut.sn0) - v(xdut.sp0)
let hold = holdperiods
foreach multiple 1 2 4 5
  let step = $multiple * hold
  let edge = first + step * period
  let settled = edge - period + delay
  let until = edge + period
  let crossing = $missing
  let crossing_level = $missing
  meas tran crossing when gates=0 td=$&edge cross=1
  meas tran crossing_level find v(xdut.sn0) at=crossing
  if crossing >= $missing | crossing_level >= $missing
    echo "settling: no gate crossing found after the edge at $&edge s"
    quit 1
  end
  let delay_ns = 1e9 * (crossing - edge)
  let level = crossing_level / analog_supply
  echo "clock_to_switch_ns_$&step = $&delay_ns"
  echo "crossing_fraction_$&step = $&level"
  let lowest = 10
  let before = 10
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11
    let tail_low = $missing
    let tail_before = $missing
    meas tran tail_low min v(xdut.xarray.tail$cell) from=$&edge to=$&until
    meas tran tail_before find v(xdut.xarray.tail$cell) at=$&settled
    if tail_low >= $missing | tail_before >= $missing
      echo "settling: tail $cell not measured around the edge at $&edge s"
      quit 1
    end
    if tail_low < lowest
      let lowest = tail_low
    end
    if tail_before < before
      let before = tail_before
    end
  end
  echo "tail_min_v_$&step = $&lowest"
  echo "tail_static_v_$&step = $&before"
end

* take every source, cascode and on switch's margin at full scale, where OUTN is lowest
* Each V_dsat comes from the probe copy of its device, whose terminals follow the core's nets.
let full_at = first + (2 * hold - 1) * period + delay
let source_worst = 10
let cascode_worst = 10
let switch_worst = 10
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11
  let drain_low = v(probe_mid{$cell}) - @m.xprobe_source{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_low = v(probe_tail{$cell}) - v(probe_mid{$cell}) - @m.xprobe_cascode{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
  let source_margin = $missing
  let cascode_margin = $missing
  meas tran source_margin find drain_low at=$&full_at
  meas tran cascode_margin find cascode_low at=$&full_at
  if source_margin >= $missing | cascode_margin >= $missing
    echo "settling: margins of cell $cell not measured at $&full_at s"
    quit 1
  end
  if source_margin < source_worst
    let source_worst = source_margin
  end
  if cascode_margin < cascode_worst
    let cascode_worst = cascode_margin
  end
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11
  let switch_margin = $missing
  if $cell < 7
    let switch_low = v(probe_outn) - v(probe_tail{$cell}) - @m.xprobe_switch{$cell}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  else
    let node = $cell - 3
    let switch_low = v(probe_ln{$&node}) - v(probe_tail{$cell}) - @m.xprobe_switch{$cell}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  meas tran switch_margin find switch_low at=$&full_at
  if switch_margin >= $missing
    echo "settling: switch margin of cell $cell not measured at $&full_at s"
    quit 1
  end
  if switch_margin < switch_worst
    let switch_worst = switch_margin
  end
end
let saturation_worst = source_worst
if cascode_worst < saturation_worst
  let saturation_worst = cascode_worst
end
if switch_worst < saturation_worst
  let saturation_worst = switch_worst
end
echo "source_saturation_margin_v = $&source_worst"
echo "cascode_saturation_margin_v = $&cascode_worst"
echo "switch_saturation_margin_v = $&switch_worst"
echo "saturation_margin_v = $&saturation_worst"
.endc
