* Start-up after a supply ramp

.include ../spice/dac_core.spice
.include bench.spice
.include stimulus/startup.spice

xdut vdda vddd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vg vg dac_core

.control
save v(vdda) v(outp) v(outn)

* take the final unit current from a settled run with the supplies up
* The operating point is no reference, because it leaves the latches unresolved, and the
* running clock moves VCAS by a few millivolts from its DC value.
tran 1n 1u
let drop = 2 * v(vdda) - v(outp) - v(outn)
let settled_at = 1u - period + delay
let reference_drop = 1e30
meas tran reference_drop find drop at=$&settled_at
if reference_drop >= 1e30
  echo "startup: the settled reference was not measured"
  quit 1
end
set reference = $&reference_drop
echo "settled_drop_v = $reference"

* ramp the supplies over 10 us, first with IREF steady, then with IREF ramping alongside
* Each case first runs to 1 us after the ramp. A current still more than 1 % away from its
* settled value then is run again to 5.5 us after the ramp, so that a slow start gets its own
* figure, and one that is still away at the end reports the whole window, which is above the
* 5 us limit.
set missing = 1e30
set worst = 0
foreach steady 1 0
  let settle = -1
  let window = 0
  foreach stop 11e-6 15.5e-6
    if settle < 0
      alterparam supplystart=0
      alterparam ramp=10u
      alterparam referencestart=$steady
      reset
      tran 5n $stop
      let drop = 2 * v(vdda) - v(outp) - v(outn)
      let error = abs(drop / $reference - 1)
      let final_error = $missing
      meas tran final_error find error at=$stop
      if final_error >= $missing
        echo "startup: the error at $stop s was not measured"
        quit 1
      end
      let window = ($stop - 10e-6) * 1e6
      if final_error < 0.01
        let entered = $missing
        meas tran entered when error=0.01 cross=last
        if entered >= $missing
          echo "startup: the last entry into the 1 % band was not found"
          quit 1
        end
        let settle = (entered - 10e-6) * 1e6
        if settle < 0
          let settle = 0
        end
      end
    end
  end
  if settle < 0
    let settle = window
  end
  let final_pct = 100 * final_error
  if $steady eq 1
    echo "settle_us_iref_steady = $&settle"
    echo "final_error_pct_iref_steady = $&final_pct"
    echo "window_us_iref_steady = $&window"
  else
    echo "settle_us_iref_ramped = $&settle"
    echo "final_error_pct_iref_ramped = $&final_pct"
    echo "window_us_iref_ramped = $&window"
  end
  if settle > $worst
    set worst = $&settle
  end
end
echo "settle_us = $worst"
.endc
