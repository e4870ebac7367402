* column, extracted by Magic (a typed-in case of three nets)
.subckt column SAE RBL VDD VSS
X0 RBL SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 SAE VSS 1.5e-15
Cw1 SAE RBL 2.5e-16
Cw2 RBL VDD 4f
Cw3 RBL VSS 0.002p
Cw4 RBL SAE 0.1f
.ends column
