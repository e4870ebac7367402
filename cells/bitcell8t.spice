* 8T bitcell
* Sizes from the front in doc/front.csv, point 20 (picked by sizing/pick.py).
* 40-sample check, schematic: hold 407.3 mV, write 239.8 mV (mean - 4 sigma).

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VSS
* storage pair
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.780 ps=1.780 $ pull-down, from the front, point 20
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.420 ps=1.420 $ pull-up, from the front, point 20
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.1740 as=0.1740 pd=1.780 ps=1.780 $ pull-down, from the front, point 20
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.420 ps=1.420 $ pull-up, from the front, point 20

* write access
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.62 l=0.17 ad=0.1798 as=0.1798 pd=1.820 ps=1.820 $ write access, from the front, point 20
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.62 l=0.17 ad=0.1798 as=0.1798 pd=1.820 ps=1.820 $ write access, from the front, point 20

* read stack
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=0.90 l=0.15 ad=0.2610 as=0.2610 pd=2.380 ps=2.380 $ read access, from the front, point 20
XRPD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.220 ps=3.220 $ read pull-down, from the front, point 20
.ends
