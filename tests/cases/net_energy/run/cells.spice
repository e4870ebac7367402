* cells of the small macro
.subckt column RWL PRE_B Q VDD VSS
X0 rbl RWL rn VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.9 l=0.15
X1 rbl PRE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.25 pd=2.34 as=0.25 ps=2.34 w=0.84 l=0.15
X2 Q rbl VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.42 as=0.1 ps=1.42 w=0.42 l=0.15
X3 Q rbl VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.42 as=0.1 ps=1.42 w=0.42 l=0.15
Cw0 rbl VSS 1e-14
Cw1 rbl RWL 2e-15
Cw2 Q VSS 1e-15
.ends column

.subckt ctrl_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.25 as=0.25 pd=2.34 ps=2.34
.ends ctrl_inv

.subckt ctrl CLK PRE_B VDD VSS
XI1 CLK CKB VDD VSS ctrl_inv
XI2 CKB PRE_B VDD VSS ctrl_inv
CCKB CKB VSS 3f
.ends ctrl
