* Settling and major-carry glitch

.include ../spice/tubsteerdac.spice
.include bench.spice
.include stimulus/settling.spice
.options reltol=1e-4
.csparam holdperiods={hold}

xdut vdda vddd 0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn tubsteerdac

.control
save v(outp) v(outn) v(xdut.xcore.sn0) v(xdut.xcore.sp0)
save v(xdut.xcore.xarray.tail0) v(xdut.xcore.xarray.tail1) v(xdut.xcore.xarray.tail2)
save v(xdut.xcore.xarray.tail3) v(xdut.xcore.xarray.tail4) v(xdut.xcore.xarray.tail5)
save v(xdut.xcore.xarray.tail6) v(xdut.xcore.xarray.tail7) v(xdut.xcore.xarray.tail8)
save v(xdut.xcore.xarray.tail9) v(xdut.xcore.xarray.tail10) v(xdut.xcore.xarray.tail11)
save @m.xdut.xcore.xbias.xmrw.msky130_fd_pr__nfet_01v8_lvt[vdsat]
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
let gates = v(xdut.xcore.sn0) - v(xdut.xcore.sp0)
let hold = holdperiods
foreach multiple 1 2 4 5
  let step = $multiple * hold
  let edge = first + step * period
  let settled = edge - period + delay
  let until = edge + period
  let crossing = $missing
  let crossing_level = $missing
  meas tran crossing when gates=0 td=$&edge cross=1
  meas tran crossing_level find v(xdut.xcore.sn0) at=crossing
  if crossing >= $missing | crossing_level >= $missing
    echo "settling: no gate crossing found after the edge at $&edge s"
    quit 1
  end
  let delay_ns = 1e9 * (crossing - edge)
  let level = crossing_level / digital_supply
  echo "clock_to_switch_ns_$&step = $&delay_ns"
  echo "crossing_fraction_$&step = $&level"
  let lowest = 10
  let before = 10
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11
    let tail_low = $missing
    let tail_before = $missing
    meas tran tail_low min v(xdut.xcore.xarray.tail$cell) from=$&edge to=$&until
    meas tran tail_before find v(xdut.xcore.xarray.tail$cell) at=$&settled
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

* take the on switch's margin at full scale, where OUTN is lowest
* The replica's switch in dac_bias carries the unit current with its gate on VDDD, so its
* V_dsat stands in for the array's, whose devices lose their names in the extraction.
let full_at = first + (2 * hold - 1) * period + delay
let switch_vds = v(outn) - v(xdut.xcore.xarray.tail0)
let switch_vds_full = $missing
let switch_vdsat_full = $missing
meas tran switch_vds_full find switch_vds at=$&full_at
meas tran switch_vdsat_full find @m.xdut.xcore.xbias.xmrw.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&full_at
if switch_vds_full >= $missing | switch_vdsat_full >= $missing
  echo "settling: switch margin not measured at $&full_at s"
  quit 1
end
let margin = switch_vds_full - switch_vdsat_full
echo "switch_saturation_margin_v = $&margin"
.endc
