* block
.subckt block A B VSS
xgood A n VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ drawable
xbad n B VSS sky130_fd_pr__res_high_po w=1 l=8 $ no kit width
.ends block
