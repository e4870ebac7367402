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
XPRE rblr PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 $ same precharge as the sense stage

* keeper
XKEEP rblr det VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ the sense stage's keeper at twice its width for the two replica cells, so the cell-to-keeper ratio is a data bitline's

* detector, the same skewed inverter as the sense stage
XDETP det rblr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the sense inverter so the threshold tracks the sense trip
XDETN1 det rblr DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the sense inverter
XDETN2 DN rblr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the sense inverter

* delay chain, low tap after two stages
XDP1 d1 det VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XDN1 d1 det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the drawn wiring sets most of the stage delay
XDP2 TAPLOW d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XDN2 TAPLOW d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the drawn wiring sets most of the stage delay

* mode select, the fast tap straight from the detector
XMIP MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to the NMOS
XMIN MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XFTN det MODE SEL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast tap with MODE high, wide for the drawn SEL wire and the buffer input
XFTP det MODEB SEL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XFTN
XLTN TAPLOW MODEB SEL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low tap with MODE low, as XFTN
XLTP TAPLOW MODE SEL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XFTN

* output buffer
XB1P SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ restores the slow edge from the pass gates, fanout 3 into the output stage
XB1N SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS
XB2P SAE_REQ SELB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ SAE_REQ runs the array's width to ctrl, about 16 fF with its gate
XB2N SAE_REQ SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ half the PMOS for an even trip
.ends
