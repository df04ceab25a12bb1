* Bias copy of IREF into R1 and VCAS centring

.include ../spice/dac_bias.spice

* feed VDDA through 1 ohm
vsupplya supplya 0 {vdd}
rsupplya supplya vdda 1

* source IREF with 1 Mohm and 1 pF, metered into the pin
ireference 0 iref_source 25.7u
rreference iref_source 0 1meg
creference iref_source 0 1p
vpin iref_source iref 0

* drive the gate line through 1 kohm from a source that the run sets
vgate gate_source 0 0.8
rgate gate_source vg 1k

xdut iref vg vcas refs reps nbias vdda 0 dac_bias

* load with the next stage: the OTA's inputs and bias gates, the array's sources and cascodes
xload_inp 0 reps 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9
xload_inm 0 refs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9
xload_tail 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2 as=4 pd=9 ps=18
xload_sink 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=20 as=22.5 pd=88 ps=99
xload_sources 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9 m=12
xload_cascodes 0 vcas 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 m=12

* copy R1, R2 and the replica's source and cascode outside the block
* Sign-off renumbers the extracted devices, so currents and V_dsat come from probe copies whose
* terminals follow the labelled nets through unity-gain copies. R1's copy is the schematic's
* five units, so a drawn R1 that differs from them shows up as copy error.
eprobe_vdda probe_vdda 0 vdda 0 1
eprobe_refs probe_refs 0 refs 0 1
eprobe_reps probe_reps 0 reps 0 1
eprobe_vg probe_vg 0 vg 0 1
eprobe_vcas probe_vcas 0 vcas 0 1
eprobe_source probe_source 0 xdut.reps_s 0 1
eprobe_tail probe_tail 0 xdut.reps_t 0 1
vprobe_r1 probe_vdda probe_r1 0
xprobe_r1a probe_r1 probe_r1a 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xprobe_r1b probe_r1a probe_r1b 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xprobe_r1c probe_r1b probe_r1c 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xprobe_r1d probe_r1c probe_r1d 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xprobe_r1e probe_r1d probe_refs 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
vprobe_r2 probe_vdda probe_r2 0
xprobe_r2 probe_r2 probe_reps 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xprobe_source probe_source probe_vg 0 0 sky130_fd_pr__nfet_01v8 w=52 l=3.5 nf=8 ad=13 as=16.25 pd=56 ps=70
xprobe_cascode probe_tail probe_vcas probe_source 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4 as=6 pd=18 ps=27

.control
set missing = 1e30

* find the gate voltage at which REPS meets REFS, as the servo does
let vg_servo = $missing
dc vgate 0.3 1.3 5m
let servo_error = v(reps) - v(refs)
meas dc vg_servo when servo_error=0 cross=1
if vg_servo >= $missing
  echo "dac_bias: REPS never met REFS in the gate sweep"
  quit 1
end

* settle the block at that gate voltage
alter vgate dc = $&vg_servo
op

* report the pin current and its copy into R1
let pin = i(vpin)
let r1 = i(vprobe_r1)
let replica = i(vprobe_r2)
let copy_error = 100 * (r1 / pin - 1)
let pin_ua = 1e6 * pin
let r1_ua = 1e6 * r1
let replica_ua = 1e6 * replica
let servo_offset = 1e3 * (v(reps) - v(refs))
echo "iref_pin_ua = $&pin_ua"
echo "r1_current_ua = $&r1_ua"
echo "replica_current_ua = $&replica_ua"
echo "servo_offset_mv = $&servo_offset"
echo "r1_copy_error_pct = $&copy_error"

* report where the replica cascode's source sits in its window
let source_vdsat = @m.xprobe_source.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let source_margin = 1e3 * (v(xdut.reps_s) - source_vdsat)
let cascode_margin = 1e3 * (v(xdut.reps_t) - v(xdut.reps_s) - cascode_vdsat)
let vcas_v = v(vcas)
let reps_s_v = v(xdut.reps_s)
let reps_t_v = v(xdut.reps_t)
let csrc_v = v(xdut.csrc)
echo "vcas_v = $&vcas_v"
echo "csrc_v = $&csrc_v"
echo "reps_s_v = $&reps_s_v"
echo "reps_t_v = $&reps_t_v"
echo "source_margin_mv = $&source_margin"
echo "cascode_margin_mv = $&cascode_margin"
.endc

.end
