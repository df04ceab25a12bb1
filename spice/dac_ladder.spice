* R-2R output ladder

.subckt dac_ladder OUT L4 L5 L6 L7 L8 VDDA VSS

* termination, 600 ohm in parallel with the ladder's 1.2 kohm makes 400 ohm
xterm OUT VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ one 600 ohm unit, 2.85 um for matching

* series arms, one unit each
xsl4 OUT L4 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R
xsl5 L4 L5 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R
xsl6 L5 L6 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R
xsl7 L6 L7 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R
xsl8 L7 L8 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R

* shunt arms, two units each
xhl4a L4 l4h VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, first half
xhl4b l4h VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, second half
xhl5a L5 l5h VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, first half
xhl5b l5h VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, second half
xhl6a L6 l6h VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, first half
xhl6b l6h VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, second half
xhl7a L7 l7h VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, first half
xhl7b l7h VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, second half
xhl8a L8 l8h VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, first half
xhl8b l8h VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, second half

* end terminator at L8
xta L8 th VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, first half
xtb th VDDA VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ 2R, second half

.ends dac_ladder
