* Data for the startup bench, written by scripts/stimulus.tcl (do not edit)

.param tclk=10n tedge=50n codes=1 latency=0.5 reassert=1

vdata7 data7 0 pwl(0 {vddd})
vdata6 data6 0 pwl(0 0)
vdata5 data5 0 pwl(0 0)
vdata4 data4 0 pwl(0 0)
vdata3 data3 0 pwl(0 0)
vdata2 data2 0 pwl(0 0)
vdata1 data1 0 pwl(0 0)
vdata0 data0 0 pwl(0 0)
