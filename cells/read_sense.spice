* Read sense stage

.subckt read_sense RBL PRE_B SAE Q VDD VSS
* precharge
XPRE RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ restores a 15 fF bitline from 0 V in under 0.5 ns at ss 1.35 V

* keeper
XKEEP RBL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 to 13 uA over the corners, under 10% of a 4-sigma-weak cell and far above 15 cells' leakage; a shorter keeper fights the cell for longer than its smaller gate saves

* skewed sense inverter
XSP SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ charges SO and the open latch for a setup near 0.1 ns at ss, with a small input on the bitline
XSN1 SO RBL SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum stack of two raises the trip point
XSN2 SN RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum stack of two raises the trip point

* latch enable inverter
XEP SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, SAEB drives two gates of the latch and SAE crosses 16 columns
XEN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* latch input gate, open while SAE is high
XTN SO SAE LAT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, LAT is one small gate
XTP SO SAEB LAT VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes the rising SO at full strength

* output inverter, Q = NOT SO
XQP Q LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 8 fF of pin load in about 0.1 ns at tt
XQN Q LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS for an even trip

* hold feedback, on while SAE is low
XFP1 FP Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds LAT
XFP2 LAT SAE FP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds LAT
XFN2 LAT SAEB FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds LAT
XFN1 FN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds LAT

.ends
