* Control: input registers, delayed clock, read and write timing
* RD register storage nodes for .ic, in xread: rd_m and rd_mb (master), rd_s and rd_sb (slave); RD set is rd_m = rd_s = vdd, rd_mb = rd_sb = 0

* inverter, minimum
.subckt ctrl_inv1 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
.ends

* inverter, twice minimum
.subckt ctrl_inv2 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local loads of 7 to 25 fF, such as the RD and PRE_B drivers' inputs
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet for equal edges
.ends

* inverter, write clock and SAE driver
.subckt ctrl_inv3 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ WCLK into 16 register clock inputs and 10 fF of wire (about 43 fF), and SAE into 16 latches (about 75 fF) at the fanout of the 133 fF that inv5 drove
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice the nfet for equal edges
.ends

* inverter, output driver
.subckt ctrl_inv5 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock phases, RD, SAE and port loads of 35 to 70 fF, fanout 4 to 7
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
.ends

* delay inverter, long channel
.subckt ctrl_dly A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the SAE pulse, since FO4 at ff 1.98 V is 56 ps (delay tables) and short stages leave it near 0.3 ns
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
.ends

* NAND2, input B next to the output
.subckt ctrl_nand2 A B Y VDD VSS
XNA X A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack, drives an output driver
XNB Y B X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack, as XNA
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pfet pulls up
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pfet pulls up
.ends

* NAND2, precharge driver
.subckt ctrl_nand2x A B Y VDD VSS
XNA X A VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ two-stack, PRE_B falls as an inverter of 0.8 um, well inside the cycle
XNB Y B X VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XNA
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ PRE_B into 17 precharge gates of 0.55 um and their wire (about 28 fF, the split by net), high two stages before RWL
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XPA
.ends

* NAND3, input C next to the output
.subckt ctrl_nand3 A B C Y VDD VSS
XNA X1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-stack, drives an output driver
XNB X2 B X1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-stack, as XNA
XNC Y C X2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-stack, as XNA
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pfet pulls up
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pfet pulls up
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pfet pulls up
.ends

* predecode gate at half scale, half the devices of the decoder's
* It drives a half-scale copy of the line load, so it keeps the delay of a predecode line at half the charge.
.subckt ctrl_pre A B LINE VDD VSS
XNA X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of the decoder's predecode NAND2
XNB NB B X VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half
XPA NB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half
XPB NB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half
XNL LINE NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of the line driver
XPL LINE NB VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half
.ends

* positive-edge register, transmission-gate master and slave
.subckt ctrl_dff D CKP CKN Q VDD VSS
* master, open while CLK is low
XTMN D CKN M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XTMP D CKP M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XIMN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the slave pass gate, sets clock-to-Q
XIMP MB M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
XFMN MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only, clocked feedback never fights
XFMP MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XTFN MF CKP M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XTFP MF CKN M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
* slave, open while CLK is high
XTSN MB CKP S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on the clock-to-Q path, drives the output inverter
XTSP MB CKN S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XTSN
XISN SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feeds only the hold inverter
XISP SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feeds only the hold inverter
XFSN SF SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XFSP SF SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XTGN SF CKN S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XTGP SF CKP S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
* output
XQN Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ address line of about 9 fF into the predecoder
XQP Q S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
.ends

* level-sensitive latch, open while CLK is low
.subckt ctrl_latch D CKP CKN L LB VDD VSS
XTN D CKN L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XTP D CKP L VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XIN LB L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives a mux pass gate and the buffer
XIP LB L VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
XFN LF LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XFP LF LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XTFN LF CKP L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XTFP LF CKN L VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
.ends

* read timing: RD register on CLKD, RD and PRE_B drivers, SAE and its clear
.subckt ctrl_read CLKD CLKDB RDDB SAE_REQ RD PRE_B SAE VDD VSS
* RD register on CLKD with asynchronous clear (CLR high)
* It stores the inverted read enable, so RD and PRE_B are two stages from the slave node.
* master, open while CLKD is low
XRTMN RDDB CLKDB rd_mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XRTMP RDDB CLKD rd_mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XRMNA rd_m rd_mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the slave pass gate and its load
XRMNB rd_m CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clear pull-down, sets the SAE pulse end
XRMPA RMX rd_mb VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two-stack NOR, raises rd_s at the start of a read
XRMPB rd_m CLR RMX VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XRMPA
XRFMN RMF rd_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XRFMP RMF rd_m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XRTFN RMF CLKD rd_mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XRTFP RMF CLKDB rd_mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
* slave, open while CLKD is high
XRTSN rd_m CLKD rd_s VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives both output buffers, about 8 fF
XRTSP rd_m CLKDB rd_s VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XRTSN
XRISN rd_sb rd_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feeds only the hold NOR
XRISP rd_sb rd_s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feeds only the hold NOR
XRFSNA RSF rd_sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XRFSNB RSF CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear holds rd_s low while CLKD is low
XRFSPA RSX rd_sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XRFSPB RSF CLR RSX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds only
XRTGN RSF CLKDB rd_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XRTGP RSF CLKD rd_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate

* RD buffer
XRB1 rd_s RDN VDD VSS ctrl_inv2
XRB2 RDN RD VDD VSS ctrl_inv5

* SAE, RD and SAE_REQ
XSA1 SAE_REQ RD SAEN VDD VSS ctrl_nand2
XSA2 SAEN SAE VDD VSS ctrl_inv3

* PRE_B, high while RD or SAE is high
* Precharge must not restart before the output latches have closed, so PRE_B falls only after SAE has.
XPB1 rd_s PRN VDD VSS ctrl_inv2
XPB2 SAE SAEX VDD VSS ctrl_inv1
XPB3 PRN SAEX PRE_B VDD VSS ctrl_nand2x

* clear from the delayed SAE
* RD is set only by a CLKD edge, so the clear cannot hold off the next read and SAE_REQ alone cannot raise SAE.
XCL1 SAE CL1 VDD VSS ctrl_dly
XCL2 CL1 CLR VDD VSS ctrl_dly
.ends

.subckt ctrl CLK EN WE A0 A1 A2 A3 SAE_REQ A0Q A1Q A2Q A3Q RD WR WDEN WCLK PRE_B SAE VDD VSS

* clock buffer
XCK1 CLK CKN VDD VSS ctrl_inv5
XCK2 CKN CKP VDD VSS ctrl_inv5
CCKN CKN VSS 3f
CCKP CKP VSS 3f

* input registers
XRA0 A0 CKP CKN A0Q VDD VSS ctrl_dff
XRA1 A1 CKP CKN A1Q VDD VSS ctrl_dff
XRA2 A2 CKP CKN A2Q VDD VSS ctrl_dff
XRA3 A3 CKP CKN A3Q VDD VSS ctrl_dff
XREN EN CKP CKN ENQ VDD VSS ctrl_dff
XRWE WE CKP CKN WEQ VDD VSS ctrl_dff

* dummy address register, toggling every cycle
* It is an exact copy of an address register, so its output moves one clock-to-Q after CLK as A0Q..A3Q do.
XRT TB CKP CKN T VDD VSS ctrl_dff
XTI T TB VDD VSS ctrl_inv1
XTLN VSS T VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate load of a second predecode NAND2 input
XTLP VDD T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XTLN
CT T VSS 1.2f

* edge detector, high from clock-to-Q until CLK falls
XLT TB CKP CKN LT LTB VDD VSS ctrl_latch
XLB LTB LTT VDD VSS ctrl_inv2
XMXN1 LTT T EDGE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on the CLKD path
XMXP1 LTT TB EDGE VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on the CLKD path
XMXN2 LTB TB EDGE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on the CLKD path
XMXP2 LTB T EDGE VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on the CLKD path

* dummy predecode stage at half scale, complement inverter, NAND2 and loaded line
XDI EDGE EDGEB VDD VSS ctrl_inv1
XDP EDGEB VDD DLINE VDD VSS ctrl_pre
XDLN VSS DLINE VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the gates of 8 NAND3 nfet inputs, lumped
XDLP VDD DLINE VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ half the gates of 8 NAND3 pfet inputs, lumped
CDL DLINE VSS 1.55f

* margin stages, then CLKD and its complement
* Three inverters at fanout 2 to 3 add about three FO4 (56 ps at ff, 110 ps at ss, delay tables) beyond the dummy.
XDM1 DLINE DM1 VDD VSS ctrl_inv1
XDM2 DM1 CLKDB VDD VSS ctrl_inv2
XDM3 CLKDB CLKD VDD VSS ctrl_inv2
CCLKD CLKD VSS 2f

* read enable input, inverted: low for a read
XWEB WEQ WEQB VDD VSS ctrl_inv1
XRDD ENQ WEQB RDDB VDD VSS ctrl_nand2

* read timing: RD register, RD and PRE_B drivers, SAE
XREAD CLKD CLKDB RDDB SAE_REQ RD PRE_B SAE VDD VSS ctrl_read

* write wordline enable and write driver enable
XWR1 ENQ WEQ CLKD WRN VDD VSS ctrl_nand3
XWR2 WRN WR VDD VSS ctrl_inv5
XWD1 ENQ WEQ WDN VDD VSS ctrl_nand2
XWD2 WDN WDEN VDD VSS ctrl_inv5

* write clock gate for the write drivers' data registers
* The enable latch opens only after CKP has fallen (its nfet on CKPB, its pfet on CKP), so a new
* enable reaches the AND one latch delay after the clock has gone low and WCLK does not glitch.
XWG1 EN WE WGN VDD VSS ctrl_nand2
XWGI CKP CKPB VDD VSS ctrl_inv1
XWGL WGN CKP CKPB WGL WGE VDD VSS ctrl_latch
XWG2 WGE CKP WCN VDD VSS ctrl_nand2
XWG3 WCN WCLK VDD VSS ctrl_inv3
.ends
