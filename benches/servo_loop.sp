* Servo loop gain

.include ../spice/dac_core.spice
.include bench.spice
.include stimulus/servo_loop.spice

xdut vdda vddd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vgo vg dac_core

* copy the OTA's pair and mirror outside the core
* Sign-off renumbers the devices of a drawn block, so the margins come from probe copies whose
* terminals follow the OTA's labelled nets through unity-gain copies and load none of them.
eprobe_inp probe_inp 0 xdut.reps 0 1
eprobe_inm probe_inm 0 xdut.refs 0 1
eprobe_tail probe_tail 0 xdut.xota.tail 0 1
eprobe_x probe_x 0 xdut.xota.x 0 1
eprobe_d probe_d 0 xdut.xota.d 0 1
eprobe_vdda probe_vdda 0 vdda 0 1
xprobe_pair_plus probe_x probe_inp probe_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1 as=2 pd=5 ps=10
xprobe_pair_minus probe_d probe_inm probe_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1 as=2 pd=5 ps=10
xprobe_mirror_diode probe_d probe_d probe_vdda probe_vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2 as=4 pd=9 ps=18
xprobe_mirror_output probe_x probe_d probe_vdda probe_vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2 as=4 pd=9 ps=18

* Tian's probe between the OTA output and the gate line
vprobe vg vgo dc 0 ac 1
iprobe 0 vg dc 0 ac 0

.control
* find the operating point by a transient op alone
* Gmin stepping drops the latch nodesets and lands on the metastable point of every latch. The
* transient op leaves each latch at a logic level, though not always that of code 128, which
* does not move the loop because every cell carries its current to one output or the other.
optran 0 0 0 10n 10u 0
op

* check that every latch holds a logic level
* The loop is judged only around a real logic state, so an unresolved latch withholds the figures.
let resolved = 1
foreach latch 0 1 2 3 4 5 6 7 8 9 10 11
  let split = abs(v(xdut.q$latch) - v(xdut.qb$latch)) / digital_supply
  if split < resolved
    let resolved = split
  end
end
echo "latch_split_fraction = $&resolved"
if resolved < 0.9
  echo "servo_loop: a latch is unresolved at the operating point, so no loop figures are given"
  quit 1
end

* report the supply difference, which the corners set
let supply_offset = v(vddd) - v(vdda)
echo "supply_offset_v = $&supply_offset"

* report the reference current that reaches the IREF pin, the source less its 1 Mohm
let reference_pin = 1e6 * (@ireference[current] - @rreference[i])
echo "iref_pin_ua = $&reference_pin"

* report the saturation margins of the OTA's input pair and mirror
let pair_plus = abs(@m.xprobe_pair_plus.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_pair_plus.msky130_fd_pr__nfet_01v8[vdsat])
let pair_minus = abs(@m.xprobe_pair_minus.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_pair_minus.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_diode = abs(@m.xprobe_mirror_diode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_mirror_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mirror_output = abs(@m.xprobe_mirror_output.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_mirror_output.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin = pair_plus
if pair_minus < pair_margin
  let pair_margin = pair_minus
end
let mirror_margin = mirror_diode
if mirror_output < mirror_margin
  let mirror_margin = mirror_output
end
echo "pair_margin_v = $&pair_margin"
echo "mirror_margin_v = $&mirror_margin"

* inject voltage, then current
ac dec 40 10 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g

* combine the two runs into the return ratio
let x1 = ac1.v(vg)
let i1 = -ac1.i(vprobe)
let x2 = ac2.v(vg)
let i2 = -ac2.i(vprobe)
let k = -2 * (i1 * x2 - x1 * i2) + x1 - i2
let loop = k / (1 - k)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=10
let margin = 180 + unity_phase
let unity_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&margin"
echo "unity_gain_mhz = $&unity_mhz"
.endc
