* Replica read bitline

.subckt replica RWL_REP PRE_B MODE SAE_REQ VDD VSS
* replica cells, written to 0 for good by their tied write port
XCELL0 VDD RWL_REP VSS VDD rblr VDD VSS bitcell8t
XCELL1 VDD RWL_REP VSS VDD rblr VDD VSS bitcell8t

* dummy cells load the bitline like the unselected rows of a column
XDUMMY2 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY3 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY4 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY5 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY6 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY7 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY8 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY9 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY10 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY11 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY12 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY13 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY14 VDD VSS VSS VDD rblr VDD VSS bitcell8t
XDUMMY15 VDD VSS VSS VDD rblr VDD VSS bitcell8t

* precharge
XPRE rblr PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same precharge as the sense stage

* keepers
XKEEP0 rblr det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same keeper as the sense stage, one for each replica cell
XKEEP1 rblr det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same keeper as the sense stage, one for each replica cell

* detector, the same skewed inverter as the sense stage
XDETP det rblr VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the sense inverter so the threshold tracks the sense trip
XDETN1 det rblr DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the sense inverter
XDETN2 DN rblr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the sense inverter

* delay chain, fast tap after two stages, low tap after four
XDP1 d1 det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDN1 d1 det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDP2 TAPFAST d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDN2 TAPFAST d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDP3 d3 TAPFAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDN3 d3 TAPFAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDP4 TAPLOW d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay
XDN4 TAPLOW d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer channel sets the stage delay

* mode select
XMIP MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to the NMOS
XMIN MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XFTN TAPFAST MODE SEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate, fast tap with MODE high
XFTP TAPFAST MODEB SEL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate
XLTN TAPLOW MODEB SEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate, low tap with MODE low
XLTP TAPLOW MODE SEL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pass gate

* output buffer
XB1P SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restores the slow edge from the pass gates
XB1N SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XB2P SAE_REQ SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the wire to the control block
XB2N SAE_REQ SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS for an even trip
.ends
