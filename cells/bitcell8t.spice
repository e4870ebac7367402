* 8T bitcell
* Sizes from the front in doc/front.csv, point 20 (picked by sizing/pick.py).
* 40-sample check, schematic: hold 325.0 mV, write 223.6 mV (mean - 4 sigma).

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VSS
* storage pair
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0901 as=0.1061 pd=0.865 ps=0.925 $ pull-down, from the front, point 20
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.44 l=0.27 ad=0.1254 as=0.0847 pd=1.450 ps=0.825 $ pull-up, from the front, point 20
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0901 as=0.1061 pd=0.865 ps=0.925 $ pull-down, from the front, point 20
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.44 l=0.27 ad=0.1254 as=0.0847 pd=1.450 ps=0.825 $ pull-up, from the front, point 20

* write access
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.17 ad=0.1368 as=0.0901 pd=1.530 ps=0.865 $ write access, from the front, point 20
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.17 ad=0.1368 as=0.0901 pd=1.530 ps=0.865 $ write access, from the front, point 20

* read stack
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.1120 as=0.1600 pd=1.080 ps=1.365 $ read access, from the front, point 20
XRPD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.1600 as=0.2964 pd=1.365 ps=2.650 $ read pull-down, from the front, point 20
.ends
