* dac_ota open-loop gain into the gate line

.include ../spice/dac_ota.spice

* supply through 1 ohm
vsupplya supplya 0 {vdd}
rsupplya supplya vdda 1

* reference current with its pin load into the bias diode
ireference 0 iref 25.7u
rreference iref 0 1meg
creference iref 0 1p
xdiode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=8 as=10 pd=36 ps=45

* feed NBIAS through 10 kohm, as dac_bias does
xrbias iref nbias 0 sky130_fd_pr__res_high_po w=1.41 l=42.8

* hold INM at REFS, a copy of the reference through R1
xcopy refs iref 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=8 as=10 pd=36 ps=45
xr1a vdda r1a 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1b r1a r1b 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1c r1b r1c 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1d r1c r1d 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1e r1d refs 0 sky130_fd_pr__res_high_po w=2.85 l=16.3

* set INP from a replica source through R2
* The replica's gate follows OUT through 1 Gohm onto 1 F, so the servo sets the operating
* point at DC while the loop is open at every frequency of the sweep.
xr2 vdda reps 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xreplica reps hold 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=13 as=16.25 pd=56 ps=70
rhold out hold 1g
chold hold 0 1
vinput inp reps dc 0 ac 1

* amplifier into the gate line, 13 pF
xdut inp refs out nbias vdda 0 dac_ota
xgateline out 0 sky130_fd_pr__cap_mim_m3_1 w=80.6 l=80.6

.control
* report the operating point on the labelled nets
op
let out_v = v(out)
let tail_v = v(xdut.tail)
let x_v = v(xdut.x)
let d_v = v(xdut.d)
let z_v = v(xdut.z)
let offset_mv = 1000 * (v(inp) - v(refs))
echo "out_v = $&out_v"
echo "tail_v = $&tail_v"
echo "x_v = $&x_v"
echo "d_v = $&d_v"
echo "z_v = $&z_v"
echo "input_offset_mv = $&offset_mv"

* withhold the figures unless the servo balanced the inputs
* A mis-wired mirror or pair leaves tens of millivolts between the inputs, and a phase margin
* taken there is not the amplifier's.
if abs(offset_mv) > 5
  echo "dac_ota_open_loop: the inputs differ by more than 5 mV at the operating point, so no loop figures are given"
  quit 1
end

* sweep the gain from INP - INM to OUT
ac dec 40 10 1g
let gain = v(out) / (v(inp) - v(refs))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)

* set sentinels, because a failed measure keeps the old value
let unity_hz = -1
let unity_phase = 1000
let dc_gain_db = -1000
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find gain_phase at=unity_hz
meas ac dc_gain_db find gain_db at=10

* stop if a measure found no event
if unity_hz < 0
  echo "dac_ota_open_loop: the gain never falls through unity"
  quit 1
end
if unity_phase > 999
  echo "dac_ota_open_loop: no phase at unity gain"
  quit 1
end
if dc_gain_db < -999
  echo "dac_ota_open_loop: no gain at 10 Hz"
  quit 1
end

* report the gain, the unity-gain frequency and the margin in unity feedback
let margin = 180 + unity_phase
let unity_mhz = unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity_mhz"
echo "phase_margin_deg = $&margin"
.endc
