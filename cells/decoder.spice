* Row decoder and wordline drivers

* address complement inverter
.subckt dec_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two NAND2 inputs of about 4 fF
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
.ends

* predecode gate, NAND2 and line driver
.subckt dec_pre A B LINE VDD VSS
XNA X A VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two-stack, fanout about 3 into the line driver
XNB NB B X VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XNA
XPA NB A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one pfet raises NB, the edge that drops an old line
XPB NB B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XPA
XNL LINE NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ line of 8 NAND3 inputs and 3.1 fF (about 25 fF), near FO4 (ss 1.62 V FO4 110 ps, delay tables)
XPL LINE NB VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice the nfet for equal edges
.ends

* wordline driver, NAND3 and inverter
* The enable input (RD or WR) sits next to the output because it arrives last.
.subckt dec_wl LO HI EN WL VDD VSS
XNL X1 LO VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack, about 3x the inverter nfet of the NAND3 load
XNH X2 HI X1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack, as XNL
XNE N EN X2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack, as XNL
XPL N LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ falling edge of N is the one that counts
XPH N HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XPL
XPE N EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XPL
XNO WL N VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the pfet, the fall only ends the pulse
XPO WL N VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ WWL of 32 AX gates and 4.9 fF (about 36 fF), pfet 143 uA/um at tt 1.8 V (device tables), RWL 10-90% rise 0.14 ns
.ends

.subckt decoder A0Q A1Q A2Q A3Q RD WR
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL_REP VDD VSS

* address complements
XI0 A0Q A0B VDD VSS dec_inv
XI1 A1Q A1B VDD VSS dec_inv
XI2 A2Q A2B VDD VSS dec_inv
XI3 A3Q A3B VDD VSS dec_inv

* low predecoder, PLk high when A1:A0 = k
XPL0 A0B A1B PL0 VDD VSS dec_pre
XPL1 A0Q A1B PL1 VDD VSS dec_pre
XPL2 A0B A1Q PL2 VDD VSS dec_pre
XPL3 A0Q A1Q PL3 VDD VSS dec_pre

* high predecoder, PHk high when A3:A2 = k
XPH0 A2B A3B PH0 VDD VSS dec_pre
XPH1 A2Q A3B PH1 VDD VSS dec_pre
XPH2 A2B A3Q PH2 VDD VSS dec_pre
XPH3 A2Q A3Q PH3 VDD VSS dec_pre

* read wordline drivers, row n = 4 * high + low
XR0 PL0 PH0 RD RWL0 VDD VSS dec_wl
XR1 PL1 PH0 RD RWL1 VDD VSS dec_wl
XR2 PL2 PH0 RD RWL2 VDD VSS dec_wl
XR3 PL3 PH0 RD RWL3 VDD VSS dec_wl
XR4 PL0 PH1 RD RWL4 VDD VSS dec_wl
XR5 PL1 PH1 RD RWL5 VDD VSS dec_wl
XR6 PL2 PH1 RD RWL6 VDD VSS dec_wl
XR7 PL3 PH1 RD RWL7 VDD VSS dec_wl
XR8 PL0 PH2 RD RWL8 VDD VSS dec_wl
XR9 PL1 PH2 RD RWL9 VDD VSS dec_wl
XR10 PL2 PH2 RD RWL10 VDD VSS dec_wl
XR11 PL3 PH2 RD RWL11 VDD VSS dec_wl
XR12 PL0 PH3 RD RWL12 VDD VSS dec_wl
XR13 PL1 PH3 RD RWL13 VDD VSS dec_wl
XR14 PL2 PH3 RD RWL14 VDD VSS dec_wl
XR15 PL3 PH3 RD RWL15 VDD VSS dec_wl

* write wordline drivers
XW0 PL0 PH0 WR WWL0 VDD VSS dec_wl
XW1 PL1 PH0 WR WWL1 VDD VSS dec_wl
XW2 PL2 PH0 WR WWL2 VDD VSS dec_wl
XW3 PL3 PH0 WR WWL3 VDD VSS dec_wl
XW4 PL0 PH1 WR WWL4 VDD VSS dec_wl
XW5 PL1 PH1 WR WWL5 VDD VSS dec_wl
XW6 PL2 PH1 WR WWL6 VDD VSS dec_wl
XW7 PL3 PH1 WR WWL7 VDD VSS dec_wl
XW8 PL0 PH2 WR WWL8 VDD VSS dec_wl
XW9 PL1 PH2 WR WWL9 VDD VSS dec_wl
XW10 PL2 PH2 WR WWL10 VDD VSS dec_wl
XW11 PL3 PH2 WR WWL11 VDD VSS dec_wl
XW12 PL0 PH3 WR WWL12 VDD VSS dec_wl
XW13 PL1 PH3 WR WWL13 VDD VSS dec_wl
XW14 PL2 PH3 WR WWL14 VDD VSS dec_wl
XW15 PL3 PH3 WR WWL15 VDD VSS dec_wl

* replica wordline driver, matched to a read row with its predecode inputs held high
XREP VDD VDD RD RWL_REP VDD VSS dec_wl

* wires along the driver column, 16 rows of 1.6 um plus the predecoder, met1
CPL0 PL0 VSS 3.1f
CPL1 PL1 VSS 3.1f
CPL2 PL2 VSS 3.1f
CPL3 PL3 VSS 3.1f
CPH0 PH0 VSS 3.1f
CPH1 PH1 VSS 3.1f
CPH2 PH2 VSS 3.1f
CPH3 PH3 VSS 3.1f
CRD RD VSS 3.1f
CWR WR VSS 3.1f

* address wires from the registers, about 10 um of met1
CA0 A0Q VSS 1.2f
CA1 A1Q VSS 1.2f
CA2 A2Q VSS 1.2f
CA3 A3Q VSS 1.2f
.ends
