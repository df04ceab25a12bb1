* Supply power with a full-scale sine

.include ../spice/tubsteerdac.spice
.include bench.spice
.include stimulus/power.spice

xdut vdda vddd 0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn tubsteerdac

.control
save i(vsupplya) i(vsupplyd) v(supplya) v(supplyd)
tran 0.5n $&stop

* average both supplies over 1 us of the sine
* Each measure starts from a value that no average reaches, because a measure that fails keeps
* its old value. An average over a window beyond the record gives 0 without failing, so the
* window is checked first.
set missing = 1e30
let analog_power = -v(supplya) * i(vsupplya)
let digital_power = -v(supplyd) * i(vsupplyd)
let start = first
let end = first + 100 * period
let record_end = time[length(time) - 1]
if end > record_end
  echo "power: the record ends at $&record_end s, before the window ends at $&end s"
  quit 1
end
let analog_w = $missing
let digital_w = $missing
meas tran analog_w avg analog_power from=$&start to=$&end
meas tran digital_w avg digital_power from=$&start to=$&end
if analog_w >= $missing | digital_w >= $missing
  echo "power: supply average not measured from $&start to $&end s"
  quit 1
end
let supply = 1e3 * (analog_w + digital_w)
let analog = 1e3 * analog_w
let digital = 1e3 * digital_w
echo "supply_mw = $&supply"
echo "analog_mw = $&analog"
echo "digital_mw = $&digital"
.endc
