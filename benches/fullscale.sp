* Full-scale swing, toggles and reset

.include ../spice/tubsteerdac.spice
.include bench.spice
.include stimulus/fullscale.spice
.csparam holdperiods={hold}
.csparam togglecount={toggles}
.csparam reassert={reassert}

xdut vdda vddd 0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn tubsteerdac

.control
save v(outp) v(outn)
tran 0.5n $&stop

* take the last settled sample of each hold
* The sequence holds 0, then 255, toggles between 0 and 255, holds 128, then holds 255 until
* RST_N is asserted. Each measure starts from a value that no output reaches, because a
* measure that misses its event keeps its old value.
set missing = 1e30
let differential = v(outp) - v(outn)
let hold = holdperiods
let low_at = first + (hold - 1) * period + delay
let high_at = first + (2 * hold - 1) * period + delay
let middle_at = first + (3 * hold + togglecount - 1) * period + delay
let low_vd = $missing
let high_vd = $missing
let middle_vd = $missing
meas tran low_vd find differential at=$&low_at
meas tran high_vd find differential at=$&high_at
meas tran middle_vd find differential at=$&middle_at
if low_vd >= $missing | high_vd >= $missing | middle_vd >= $missing
  echo "fullscale: a hold was not sampled"
  quit 1
end
let swing = high_vd - low_vd
let lsb = swing / 255

* compare every toggle with the static value of its code
let position = 2 * hold
let static = low_vd
let toggle_worst = 0
repeat $&togglecount
  let toggle_at = first + position * period + delay
  let toggle_vd = $missing
  meas tran toggle_vd find differential at=$&toggle_at
  if toggle_vd >= $missing
    echo "fullscale: toggle $&position was not sampled"
    quit 1
  end
  let toggle_error = abs(toggle_vd - static) / lsb
  if toggle_error > toggle_worst
    let toggle_worst = toggle_error
  end
  let static = low_vd + high_vd - static
  let position = position + 1
end

* take the first sample after the falling edge that follows the assertion of RST_N
* The latches take the parked code 128 at that edge, half a period after the assertion.
let reset_edge = period * (floor(reassert / period - 0.5) + 1.5)
let reset_at = reset_edge + delay
let reset_vd = $missing
meas tran reset_vd find differential at=$&reset_at
if reset_vd >= $missing
  echo "fullscale: the output after reset was not sampled"
  quit 1
end
let reset_error = abs(reset_vd - middle_vd) / lsb

echo "swing_vppd = $&swing"
echo "toggle_error_lsb = $&toggle_worst"
echo "reset_error_lsb = $&reset_error"
.endc
