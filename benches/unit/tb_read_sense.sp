* Read sense stage testbench
.param mode=1
.param wire=1

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* drive controls through kit inverters, sources inverted
VPRE pre_in 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 3.2n 0 3.3n {vdd})
VPREB preb_in 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
VRWL rwl_in 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 3.1n 0 3.2n {vdd})
VSAE sae_in 0 pwl(0 {vdd} 2.4n {vdd} 2.5n 0 2.9n 0 3.0n {vdd})
XDPRE pre_in VSS VSS VDD VDD pre_b sky130_fd_sc_hd__inv_2
XDPREB preb_in VSS VSS VDD VDD pre_b_hold sky130_fd_sc_hd__inv_2
XDRWL rwl_in VSS VSS VDD VDD rwl sky130_fd_sc_hd__inv_2
XDSAE sae_in VSS VSS VDD VDD sae sky130_fd_sc_hd__inv_2

* load the read wordline with the rest of its row
CRWL rwl VSS {4.9f*wire}
CRWL_ROW rwl VSS 19f
CSAE sae VSS {4.9f*wire}

* column A: row 15 stores 0 and is read, the other rows store 1
XA0 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA1 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA2 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA3 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA4 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA5 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA6 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA7 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA8 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA9 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA10 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA11 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA12 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA13 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA14 VSS VSS VDD VDD rbla VDD VSS bitcell8t
XA15 VSS rwl VDD VDD rbla VDD VSS bitcell8t
CRBLA rbla VSS {3.07f*wire}
XSA rbla pre_b sae qa VDD VSS read_sense
XQA qa VSS VSS VDD VDD qa_y sky130_fd_sc_hd__inv_1
CQA qa VSS {5f*wire}

* column B: row 15 stores 1 and is read, the other 15 rows store 0 and leak
XB0 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB1 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB2 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB3 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB4 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB5 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB6 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB7 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB8 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB9 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB10 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB11 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB12 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB13 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB14 VSS VSS VDD VDD rblb VDD VSS bitcell8t
XB15 VSS rwl VDD VDD rblb VDD VSS bitcell8t
CRBLB rblb VSS {3.07f*wire}
XSB rblb pre_b_hold sae qb VDD VSS read_sense
XQB qb VSS VSS VDD VDD qb_y sky130_fd_sc_hd__inv_1
CQB qb VSS {5f*wire}

* trip point: a bare sense stage swept in DC
VTRIP rblt 0 0
XST rblt VDD VSS qt VDD VSS read_sense

* latch setup: SO arrives at staggered times before one SAE fall
VLSAE lsae_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 6.0n 0 6.1n {vdd})
VLR1 lr1_in 0 pwl(0 0 5.60n 0 5.70n {vdd})
XLRD1 lr1_in VSS VSS VDD VDD lrbl1 sky130_fd_sc_hd__inv_2
XLSD1 lsae_in VSS VSS VDD VDD lsae1 sky130_fd_sc_hd__inv_2
XL1 lrbl1 VDD lsae1 lq1 VDD VSS read_sense
XLQ1 lq1 VSS VSS VDD VDD lq1_y sky130_fd_sc_hd__inv_1
CLQ1 lq1 VSS {5f*wire}

VLR2 lr2_in 0 pwl(0 0 5.68n 0 5.78n {vdd})
XLRD2 lr2_in VSS VSS VDD VDD lrbl2 sky130_fd_sc_hd__inv_2
XLSD2 lsae_in VSS VSS VDD VDD lsae2 sky130_fd_sc_hd__inv_2
XL2 lrbl2 VDD lsae2 lq2 VDD VSS read_sense
XLQ2 lq2 VSS VSS VDD VDD lq2_y sky130_fd_sc_hd__inv_1
CLQ2 lq2 VSS {5f*wire}

VLR3 lr3_in 0 pwl(0 0 5.74n 0 5.84n {vdd})
XLRD3 lr3_in VSS VSS VDD VDD lrbl3 sky130_fd_sc_hd__inv_2
XLSD3 lsae_in VSS VSS VDD VDD lsae3 sky130_fd_sc_hd__inv_2
XL3 lrbl3 VDD lsae3 lq3 VDD VSS read_sense
XLQ3 lq3 VSS VSS VDD VDD lq3_y sky130_fd_sc_hd__inv_1
CLQ3 lq3 VSS {5f*wire}

VLR4 lr4_in 0 pwl(0 0 5.78n 0 5.88n {vdd})
XLRD4 lr4_in VSS VSS VDD VDD lrbl4 sky130_fd_sc_hd__inv_2
XLSD4 lsae_in VSS VSS VDD VDD lsae4 sky130_fd_sc_hd__inv_2
XL4 lrbl4 VDD lsae4 lq4 VDD VSS read_sense
XLQ4 lq4 VSS VSS VDD VDD lq4_y sky130_fd_sc_hd__inv_1
CLQ4 lq4 VSS {5f*wire}

VLR5 lr5_in 0 pwl(0 0 5.80n 0 5.90n {vdd})
XLRD5 lr5_in VSS VSS VDD VDD lrbl5 sky130_fd_sc_hd__inv_2
XLSD5 lsae_in VSS VSS VDD VDD lsae5 sky130_fd_sc_hd__inv_2
XL5 lrbl5 VDD lsae5 lq5 VDD VSS read_sense
XLQ5 lq5 VSS VSS VDD VDD lq5_y sky130_fd_sc_hd__inv_1
CLQ5 lq5 VSS {5f*wire}

VLR6 lr6_in 0 pwl(0 0 5.81n 0 5.91n {vdd})
XLRD6 lr6_in VSS VSS VDD VDD lrbl6 sky130_fd_sc_hd__inv_2
XLSD6 lsae_in VSS VSS VDD VDD lsae6 sky130_fd_sc_hd__inv_2
XL6 lrbl6 VDD lsae6 lq6 VDD VSS read_sense
XLQ6 lq6 VSS VSS VDD VDD lq6_y sky130_fd_sc_hd__inv_1
CLQ6 lq6 VSS {5f*wire}

VLR7 lr7_in 0 pwl(0 0 5.82n 0 5.92n {vdd})
XLRD7 lr7_in VSS VSS VDD VDD lrbl7 sky130_fd_sc_hd__inv_2
XLSD7 lsae_in VSS VSS VDD VDD lsae7 sky130_fd_sc_hd__inv_2
XL7 lrbl7 VDD lsae7 lq7 VDD VSS read_sense
XLQ7 lq7 VSS VSS VDD VDD lq7_y sky130_fd_sc_hd__inv_1
CLQ7 lq7 VSS {5f*wire}

VLR8 lr8_in 0 pwl(0 0 5.83n 0 5.93n {vdd})
XLRD8 lr8_in VSS VSS VDD VDD lrbl8 sky130_fd_sc_hd__inv_2
XLSD8 lsae_in VSS VSS VDD VDD lsae8 sky130_fd_sc_hd__inv_2
XL8 lrbl8 VDD lsae8 lq8 VDD VSS read_sense
XLQ8 lq8 VSS VSS VDD VDD lq8_y sky130_fd_sc_hd__inv_1
CLQ8 lq8 VSS {5f*wire}

VLR9 lr9_in 0 pwl(0 0 5.84n 0 5.94n {vdd})
XLRD9 lr9_in VSS VSS VDD VDD lrbl9 sky130_fd_sc_hd__inv_2
XLSD9 lsae_in VSS VSS VDD VDD lsae9 sky130_fd_sc_hd__inv_2
XL9 lrbl9 VDD lsae9 lq9 VDD VSS read_sense
XLQ9 lq9 VSS VSS VDD VDD lq9_y sky130_fd_sc_hd__inv_1
CLQ9 lq9 VSS {5f*wire}

VLR10 lr10_in 0 pwl(0 0 5.85n 0 5.95n {vdd})
XLRD10 lr10_in VSS VSS VDD VDD lrbl10 sky130_fd_sc_hd__inv_2
XLSD10 lsae_in VSS VSS VDD VDD lsae10 sky130_fd_sc_hd__inv_2
XL10 lrbl10 VDD lsae10 lq10 VDD VSS read_sense
XLQ10 lq10 VSS VSS VDD VDD lq10_y sky130_fd_sc_hd__inv_1
CLQ10 lq10 VSS {5f*wire}

VLR11 lr11_in 0 pwl(0 0 5.86n 0 5.96n {vdd})
XLRD11 lr11_in VSS VSS VDD VDD lrbl11 sky130_fd_sc_hd__inv_2
XLSD11 lsae_in VSS VSS VDD VDD lsae11 sky130_fd_sc_hd__inv_2
XL11 lrbl11 VDD lsae11 lq11 VDD VSS read_sense
XLQ11 lq11 VSS VSS VDD VDD lq11_y sky130_fd_sc_hd__inv_1
CLQ11 lq11 VSS {5f*wire}

VLR12 lr12_in 0 pwl(0 0 5.87n 0 5.97n {vdd})
XLRD12 lr12_in VSS VSS VDD VDD lrbl12 sky130_fd_sc_hd__inv_2
XLSD12 lsae_in VSS VSS VDD VDD lsae12 sky130_fd_sc_hd__inv_2
XL12 lrbl12 VDD lsae12 lq12 VDD VSS read_sense
XLQ12 lq12 VSS VSS VDD VDD lq12_y sky130_fd_sc_hd__inv_1
CLQ12 lq12 VSS {5f*wire}

VLR13 lr13_in 0 pwl(0 0 5.88n 0 5.98n {vdd})
XLRD13 lr13_in VSS VSS VDD VDD lrbl13 sky130_fd_sc_hd__inv_2
XLSD13 lsae_in VSS VSS VDD VDD lsae13 sky130_fd_sc_hd__inv_2
XL13 lrbl13 VDD lsae13 lq13 VDD VSS read_sense
XLQ13 lq13 VSS VSS VDD VDD lq13_y sky130_fd_sc_hd__inv_1
CLQ13 lq13 VSS {5f*wire}

VLR14 lr14_in 0 pwl(0 0 5.89n 0 5.99n {vdd})
XLRD14 lr14_in VSS VSS VDD VDD lrbl14 sky130_fd_sc_hd__inv_2
XLSD14 lsae_in VSS VSS VDD VDD lsae14 sky130_fd_sc_hd__inv_2
XL14 lrbl14 VDD lsae14 lq14 VDD VSS read_sense
XLQ14 lq14 VSS VSS VDD VDD lq14_y sky130_fd_sc_hd__inv_1
CLQ14 lq14 VSS {5f*wire}

VLR15 lr15_in 0 pwl(0 0 5.90n 0 6.00n {vdd})
XLRD15 lr15_in VSS VSS VDD VDD lrbl15 sky130_fd_sc_hd__inv_2
XLSD15 lsae_in VSS VSS VDD VDD lsae15 sky130_fd_sc_hd__inv_2
XL15 lrbl15 VDD lsae15 lq15 VDD VSS read_sense
XLQ15 lq15 VSS VSS VDD VDD lq15_y sky130_fd_sc_hd__inv_1
CLQ15 lq15 VSS {5f*wire}

VLR16 lr16_in 0 pwl(0 0 5.91n 0 6.01n {vdd})
XLRD16 lr16_in VSS VSS VDD VDD lrbl16 sky130_fd_sc_hd__inv_2
XLSD16 lsae_in VSS VSS VDD VDD lsae16 sky130_fd_sc_hd__inv_2
XL16 lrbl16 VDD lsae16 lq16 VDD VSS read_sense
XLQ16 lq16 VSS VSS VDD VDD lq16_y sky130_fd_sc_hd__inv_1
CLQ16 lq16 VSS {5f*wire}

VLR17 lr17_in 0 pwl(0 0 5.92n 0 6.02n {vdd})
XLRD17 lr17_in VSS VSS VDD VDD lrbl17 sky130_fd_sc_hd__inv_2
XLSD17 lsae_in VSS VSS VDD VDD lsae17 sky130_fd_sc_hd__inv_2
XL17 lrbl17 VDD lsae17 lq17 VDD VSS read_sense
XLQ17 lq17 VSS VSS VDD VDD lq17_y sky130_fd_sc_hd__inv_1
CLQ17 lq17 VSS {5f*wire}

VLR18 lr18_in 0 pwl(0 0 5.93n 0 6.03n {vdd})
XLRD18 lr18_in VSS VSS VDD VDD lrbl18 sky130_fd_sc_hd__inv_2
XLSD18 lsae_in VSS VSS VDD VDD lsae18 sky130_fd_sc_hd__inv_2
XL18 lrbl18 VDD lsae18 lq18 VDD VSS read_sense
XLQ18 lq18 VSS VSS VDD VDD lq18_y sky130_fd_sc_hd__inv_1
CLQ18 lq18 VSS {5f*wire}

VLR19 lr19_in 0 pwl(0 0 5.94n 0 6.04n {vdd})
XLRD19 lr19_in VSS VSS VDD VDD lrbl19 sky130_fd_sc_hd__inv_2
XLSD19 lsae_in VSS VSS VDD VDD lsae19 sky130_fd_sc_hd__inv_2
XL19 lrbl19 VDD lsae19 lq19 VDD VSS read_sense
XLQ19 lq19 VSS VSS VDD VDD lq19_y sky130_fd_sc_hd__inv_1
CLQ19 lq19 VSS {5f*wire}

VLR20 lr20_in 0 pwl(0 0 5.95n 0 6.05n {vdd})
XLRD20 lr20_in VSS VSS VDD VDD lrbl20 sky130_fd_sc_hd__inv_2
XLSD20 lsae_in VSS VSS VDD VDD lsae20 sky130_fd_sc_hd__inv_2
XL20 lrbl20 VDD lsae20 lq20 VDD VSS read_sense
XLQ20 lq20 VSS VSS VDD VDD lq20_y sky130_fd_sc_hd__inv_1
CLQ20 lq20 VSS {5f*wire}

VLR21 lr21_in 0 pwl(0 0 5.96n 0 6.06n {vdd})
XLRD21 lr21_in VSS VSS VDD VDD lrbl21 sky130_fd_sc_hd__inv_2
XLSD21 lsae_in VSS VSS VDD VDD lsae21 sky130_fd_sc_hd__inv_2
XL21 lrbl21 VDD lsae21 lq21 VDD VSS read_sense
XLQ21 lq21 VSS VSS VDD VDD lq21_y sky130_fd_sc_hd__inv_1
CLQ21 lq21 VSS {5f*wire}

VLR22 lr22_in 0 pwl(0 0 5.98n 0 6.08n {vdd})
XLRD22 lr22_in VSS VSS VDD VDD lrbl22 sky130_fd_sc_hd__inv_2
XLSD22 lsae_in VSS VSS VDD VDD lsae22 sky130_fd_sc_hd__inv_2
XL22 lrbl22 VDD lsae22 lq22 VDD VSS read_sense
XLQ22 lq22 VSS VSS VDD VDD lq22_y sky130_fd_sc_hd__inv_1
CLQ22 lq22 VSS {5f*wire}

VLR23 lr23_in 0 pwl(0 0 6.00n 0 6.10n {vdd})
XLRD23 lr23_in VSS VSS VDD VDD lrbl23 sky130_fd_sc_hd__inv_2
XLSD23 lsae_in VSS VSS VDD VDD lsae23 sky130_fd_sc_hd__inv_2
XL23 lrbl23 VDD lsae23 lq23 VDD VSS read_sense
XLQ23 lq23 VSS VSS VDD VDD lq23_y sky130_fd_sc_hd__inv_1
CLQ23 lq23 VSS {5f*wire}

VLR24 lr24_in 0 pwl(0 0 6.04n 0 6.14n {vdd})
XLRD24 lr24_in VSS VSS VDD VDD lrbl24 sky130_fd_sc_hd__inv_2
XLSD24 lsae_in VSS VSS VDD VDD lsae24 sky130_fd_sc_hd__inv_2
XL24 lrbl24 VDD lsae24 lq24 VDD VSS read_sense
XLQ24 lq24 VSS VSS VDD VDD lq24_y sky130_fd_sc_hd__inv_1
CLQ24 lq24 VSS {5f*wire}
* cell states and latch states before the read
.ic v(xa15.q)=0 v(xa15.qb)={vdd}
.ic v(xa0.q)={vdd} v(xa0.qb)=0 v(xb0.q)=0 v(xb0.qb)={vdd}
.ic v(xa1.q)={vdd} v(xa1.qb)=0 v(xb1.q)=0 v(xb1.qb)={vdd}
.ic v(xa2.q)={vdd} v(xa2.qb)=0 v(xb2.q)=0 v(xb2.qb)={vdd}
.ic v(xa3.q)={vdd} v(xa3.qb)=0 v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xa4.q)={vdd} v(xa4.qb)=0 v(xb4.q)=0 v(xb4.qb)={vdd}
.ic v(xa5.q)={vdd} v(xa5.qb)=0 v(xb5.q)=0 v(xb5.qb)={vdd}
.ic v(xa6.q)={vdd} v(xa6.qb)=0 v(xb6.q)=0 v(xb6.qb)={vdd}
.ic v(xa7.q)={vdd} v(xa7.qb)=0 v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xa8.q)={vdd} v(xa8.qb)=0 v(xb8.q)=0 v(xb8.qb)={vdd}
.ic v(xa9.q)={vdd} v(xa9.qb)=0 v(xb9.q)=0 v(xb9.qb)={vdd}
.ic v(xa10.q)={vdd} v(xa10.qb)=0 v(xb10.q)=0 v(xb10.qb)={vdd}
.ic v(xa11.q)={vdd} v(xa11.qb)=0 v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xa12.q)={vdd} v(xa12.qb)=0 v(xb12.q)=0 v(xb12.qb)={vdd}
.ic v(xa13.q)={vdd} v(xa13.qb)=0 v(xb13.q)=0 v(xb13.qb)={vdd}
.ic v(xa14.q)={vdd} v(xa14.qb)=0 v(xb14.q)=0 v(xb14.qb)={vdd}
.ic v(xb15.q)={vdd} v(xb15.qb)=0
.ic v(xsa.lat)=0 v(xsb.lat)={vdd}

.control
set num_threads=1
save rwl sae rbla rblb rblt qa qb xsa.so xst.so vdd
save xl1.so lsae1 lq1
save xl2.so lsae2 lq2
save xl3.so lsae3 lq3
save xl4.so lsae4 lq4
save xl5.so lsae5 lq5
save xl6.so lsae6 lq6
save xl7.so lsae7 lq7
save xl8.so lsae8 lq8
save xl9.so lsae9 lq9
save xl10.so lsae10 lq10
save xl11.so lsae11 lq11
save xl12.so lsae12 lq12
save xl13.so lsae13 lq13
save xl14.so lsae14 lq14
save xl15.so lsae15 lq15
save xl16.so lsae16 lq16
save xl17.so lsae17 lq17
save xl18.so lsae18 lq18
save xl19.so lsae19 lq19
save xl20.so lsae20 lq20
save xl21.so lsae21 lq21
save xl22.so lsae22 lq22
save xl23.so lsae23 lq23
save xl24.so lsae24 lq24
tran 5p 8n
let half = v(vdd)[0]/2
let top = v(vdd)[0]
set halfv = $&half
set topv = $&top


* find the trip point, RBL where SO crosses half supply
dc VTRIP 0 $topv 0.005
let trip = -1
meas dc trip find v(rblt) when v(xst.so)=$halfv fall=1
if trip < 0
  echo "tb_read_sense: no trip point found"
  quit 1
end
set tripv = $&trip
setplot tran1
let trip = $tripv
let trip_mv = trip*1000
echo "trip_mv = $&trip_mv"

* time the read of a 0 and of a 1
let t_rwl = -1
let t_so = -1
let t_cross = -1
let t_sae = -1
let t_qa = -1
let t_qb = -1
let rbl_min = -1
let rbl_fire = -1
let rbl_end = -1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_so when v(xsa.so)=$&half rise=1
meas tran t_cross when v(rbla)=$&trip fall=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_saef when v(sae)=$&half fall=1
meas tran t_qa when v(qa)=$&half fall=1
meas tran t_qb when v(qb)=$&half rise=1
meas tran rbl_min min v(rblb) from=1.2n to=$&t_saef
meas tran rbl_fire find v(rblb) at=$&t_saef
meas tran rbl_end min v(rblb) from=1.2n to=8n
if t_rwl < 0 | t_so < 0 | t_cross < 0 | t_sae < 0 | t_qa < 0 | t_qb < 0 | rbl_min < 0 | rbl_end < 0
  echo "tb_read_sense: a read measurement failed"
  quit 1
end
let rwl_to_so_ps = (t_so - t_rwl)*1e12
let rwl_to_trip_ps = (t_cross - t_rwl)*1e12
let sae_to_q0_ps = (t_qa - t_sae)*1e12
let sae_to_q1_ps = (t_qb - t_sae)*1e12
let hold_margin_mv = (rbl_min - trip)*1000
let fire_margin_mv = (rbl_fire - trip)*1000
let long_hold_margin_mv = (rbl_end - trip)*1000

* find the latch setup time from the staggered copies
let setup = 1
let miss = -1
let bad = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let tso = -1
  let tsf = -1
  let qend = -1
  meas tran tso when v(xl{$k}.so)=$&half rise=1
  meas tran tsf when v(lsae{$k})=$&half fall=1
  meas tran qend find v(lq{$k}) at=7.9n
  if tso < 0 | tsf < 0 | qend < 0
    let bad = bad + 1
  end
  let lead = tsf - tso
  if qend < half
    if lead < setup
      let setup = lead
    end
  else
    if lead > miss
      let miss = lead
    end
  end
end
if bad > 0 | setup > 0.5 | miss < -0.5 | miss > setup
  echo "tb_read_sense: latch setup search did not bracket a boundary"
  quit 1
end
let setup_ps = setup*1e12
let setup_miss_ps = miss*1e12

echo "rwl_to_so_ps = $&rwl_to_so_ps"
echo "rwl_to_trip_ps = $&rwl_to_trip_ps"
echo "sae_to_q0_ps = $&sae_to_q0_ps"
echo "sae_to_q1_ps = $&sae_to_q1_ps"
echo "hold_margin_mv = $&hold_margin_mv"
echo "fire_margin_mv = $&fire_margin_mv"
echo "long_hold_margin_mv = $&long_hold_margin_mv"
echo "latch_setup_ps = $&setup_ps"
echo "latch_setup_miss_ps = $&setup_miss_ps"
.endc
.end
