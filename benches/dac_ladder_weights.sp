* dac_ladder node weights at the output

.include ../spice/dac_ladder.spice

* give each place of the unit current its own ladder, fed through 1 ohm with 1 pF on OUT
* The unit sinks 125 uA through a 1 Mohm output resistance at one node of each copy, and the
* other ladder nodes are left open, as a switch that is off leaves them.

* direct unit into OUT
vsupply_out supply_out 0 {vdd}
rsupply_out supply_out vdda_out 1
xout out_out l4_out l5_out l6_out l7_out l8_out vdda_out 0 dac_ladder
iunit_out out_out 0 125u
runit_out out_out 0 1meg
xload_out out_out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* unit into L4
vsupply_4 supply_4 0 {vdd}
rsupply_4 supply_4 vdda_4 1
x4 out_4 l4_4 l5_4 l6_4 l7_4 l8_4 vdda_4 0 dac_ladder
iunit_4 l4_4 0 125u
runit_4 l4_4 0 1meg
xload_4 out_4 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* unit into L5
vsupply_5 supply_5 0 {vdd}
rsupply_5 supply_5 vdda_5 1
x5 out_5 l4_5 l5_5 l6_5 l7_5 l8_5 vdda_5 0 dac_ladder
iunit_5 l5_5 0 125u
runit_5 l5_5 0 1meg
xload_5 out_5 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* unit into L6
vsupply_6 supply_6 0 {vdd}
rsupply_6 supply_6 vdda_6 1
x6 out_6 l4_6 l5_6 l6_6 l7_6 l8_6 vdda_6 0 dac_ladder
iunit_6 l6_6 0 125u
runit_6 l6_6 0 1meg
xload_6 out_6 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* unit into L7
vsupply_7 supply_7 0 {vdd}
rsupply_7 supply_7 vdda_7 1
x7 out_7 l4_7 l5_7 l6_7 l7_7 l8_7 vdda_7 0 dac_ladder
iunit_7 l7_7 0 125u
runit_7 l7_7 0 1meg
xload_7 out_7 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* unit into L8
vsupply_8 supply_8 0 {vdd}
rsupply_8 supply_8 vdda_8 1
x8 out_8 l4_8 l5_8 l6_8 l7_8 l8_8 vdda_8 0 dac_ladder
iunit_8 l8_8 0 125u
runit_8 l8_8 0 1meg
xload_8 out_8 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
op

* weigh each node against the direct unit, from the drop between the ladder's own VDDA pin and OUT
* The drop across the 1 ohm feed is left out, because it is common to both outputs in the core
* and cancels in the differential output.
let direct_v = v(vdda_out) - v(out_out)
if direct_v <= 0
  echo "dac_ladder_weights: the direct unit gave no output drop"
  quit 1
end
let out_ohm = direct_v / 125u
echo "out_ohm = $&out_ohm"

let worst = 0
let ideal = 0.5
foreach node 4 5 6 7 8
  let weight = (v(vdda_$node) - v(out_$node)) / direct_v
  if weight <= 0
    echo "dac_ladder_weights: L$node gave no output drop"
    quit 1
  end
  let error = (weight - ideal) * 32
  echo "weight_l$node = $&weight"
  echo "error_lsb_l$node = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
  let ideal = ideal / 2
end
echo "error_lsb = $&worst"
.endc
