* dac_clkbuf clock buffer

.subckt dac_clkbuf CLK CKP CKN VDDD VSS

* buffer the pin
Xin_p clk_inv CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives stage one and the CKP driver
Xin_n clk_inv CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ fast fall, which starts the end of the latches' open window

* restore phase for CKN
Xone_p clk_buf clk_inv VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the CKN driver, on the window's path
Xone_n clk_buf clk_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so that clk_inv sees little load

* drive the twelve latches
* CKP is taken one stage earlier than CKN. At the falling edge the masters
* close before the slaves open. At the rising edge both are open for about
* one stage delay, which is harmless because D holds for 1 ns after that edge.
Xckn_p CKN clk_buf VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ 24 slave clock gates and the spine
Xckn_n CKN clk_buf VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ CKN's fall ends the open window
Xckp_p CKP clk_inv VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ 24 master clock gates and the spine
Xckp_n CKP clk_inv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half the pfet for equal edges

.ends dac_clkbuf
