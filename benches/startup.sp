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
meas tran reference_drop find drop at=$&settled_at
set reference = $&reference_drop
echo "settled_drop_v = $reference"

* ramp the supplies over 10 us, first with IREF steady, then with IREF ramping alongside
* The run ends 5.5 us after the ramp, so a current still away from its settled value at the
* end reports the whole window, which is above the 5 us limit.
set worst = 0
foreach steady 1 0
  alterparam supplystart=0
  alterparam ramp=10u
  alterparam referencestart=$steady
  reset
  tran 5n 15.5u
  let drop = 2 * v(vdda) - v(outp) - v(outn)
  let error = abs(drop / $reference - 1)
  meas tran final_error find error at=15.5u
  if final_error < 0.01
    meas tran entered when error=0.01 cross=last
    let settle = (entered - 10u) * 1e6
    if settle < 0
      let settle = 0
    end
  else
    let settle = 5.5
  end
  let final_pct = 100 * final_error
  if $steady eq 1
    echo "settle_us_iref_steady = $&settle"
    echo "final_error_pct_iref_steady = $&final_pct"
  else
    echo "settle_us_iref_ramped = $&settle"
    echo "final_error_pct_iref_ramped = $&final_pct"
  end
  if settle > $worst
    set worst = $&settle
  end
end
echo "settle_us = $worst"
.endc
