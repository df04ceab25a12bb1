* dac_driver switch driver

.subckt dac_driver Q QB SN SP VDDA VSS

* The switches are nfets, so the gates must cross high, where both still
* conduct and the tail stays up. This is done by delaying the falling gate
* rather than by slowing its edge. In the latch the side that falls is
* written first and the other side rises 0.1 to 0.2 ns later through its
* keeper, so the gate that rises is near its rail before the other one starts
* down.

* The pull-ups take VDDA, so the on switch's gate follows the output's supply
* and not VDDD. With VDDD above VDDA the gate would lift the tail towards the
* output and take the on switch out of saturation.

* drive SN from QB
Xsn_p SN QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise into the switch gate
Xsn_n SN QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ clean fall once QB is up, 0.42 gave more skew

* drive SP from Q
Xsp_p SP Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise into the switch gate
Xsp_n SP Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ clean fall once Q is up, 0.42 gave more skew

.ends dac_driver
