* 8T bitcell
* Sizes from the front in doc/front.csv, point 5 (picked by sizing/pick.py).
* 40-sample check, schematic: hold 354.1 mV, write 224.8 mV (mean - 4 sigma).

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VSS
* storage pair
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.16 ad=0.0908 as=0.1188 pd=0.860 ps=0.975 $ pull-down, from the front, point 5
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.27 ad=0.1197 as=0.0809 pd=1.410 ps=0.805 $ pull-up, from the front, point 5
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.16 ad=0.0908 as=0.1188 pd=0.860 ps=0.975 $ pull-down, from the front, point 5
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.27 ad=0.1197 as=0.0809 pd=1.410 ps=0.805 $ pull-up, from the front, point 5

* write access
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1340 as=0.0908 pd=1.510 ps=0.860 $ write access, from the front, point 5
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1340 as=0.0908 pd=1.510 ps=0.860 $ write access, from the front, point 5

* read stack
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.16 ad=0.0630 as=0.0856 pd=0.730 ps=0.875 $ read access, from the front, point 5
XRPD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0856 as=0.1568 pd=0.875 ps=1.670 $ read pull-down, from the front, point 5
.ends
