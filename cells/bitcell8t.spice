* 8T bitcell
* Sizes from the front in doc/front.csv, point 12 (picked by sizing/pick.py).
* 40-sample check, schematic: hold 399.8 mV, write 212.5 mV (mean - 4 sigma).

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VSS
* storage pair
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.780 ps=1.780 $ pull-down, from the front, point 12
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.420 ps=1.420 $ pull-up, from the front, point 12
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.780 ps=1.780 $ pull-down, from the front, point 12
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.420 ps=1.420 $ pull-up, from the front, point 12

* write access
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.780 ps=1.780 $ write access, from the front, point 12
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.780 ps=1.780 $ write access, from the front, point 12

* read stack
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.440 ps=3.440 $ read access, from the front, point 12
XRPD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.4263 as=0.4263 pd=3.520 ps=3.520 $ read pull-down, from the front, point 12
.ends
