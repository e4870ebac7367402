* 8T bitcell

.subckt bitcell8t WWL RWL WBL WBLB RBL VDD VSS
* storage pair
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* write access
XAX0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XAX1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* read stack
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRPD RN QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
