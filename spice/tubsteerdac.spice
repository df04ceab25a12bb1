* tubsteerdac IP

* The front end's netlist is generated into build/ by make frontend.
.include dac_core.spice
.include ../build/frontend/dac_frontend.spice

.subckt tubsteerdac VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN

* input register on the rising edge
xfrontend CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 q7 q6 q5 q4 q3 q2 q1 q0 VDDD VSS dac_frontend

* analog core with the servo loop closed
xcore VDDA VDDD VSS CLK q7 q6 q5 q4 q3 q2 q1 q0 IREF OUTP OUTN vg vg dac_core

.ends tubsteerdac
