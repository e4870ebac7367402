* Replica timing testbench
.param mode=1
.param wire=1

* data bitline wire: the first estimate, or 17f for a drawn bitline with its neighbour
.param crbl=3.07f

* read-stack threshold sigma of the cell's RA and RPD (0.84/0.15 um) from a 40-sample mismatch run
.param sigra=28m sigrpd=28m
.param dvra={4*sigra} dvrpd={4*sigrpd}

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* drive controls through kit inverters, sources inverted
VPRE pre_in 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 5.1n 0 5.2n {vdd})
VRWL rwl_in 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 5.0n 0 5.1n {vdd})
XDPRE pre_in VSS VSS VDD VDD pre_b sky130_fd_sc_hd__inv_2
XDRWL rwl_in VSS VSS VDD VDD rwl sky130_fd_sc_hd__inv_2
XDREPF rwl_in VSS VSS VDD VDD rwl_rep_fast sky130_fd_sc_hd__inv_2
XDREPL rwl_in VSS VSS VDD VDD rwl_rep_low sky130_fd_sc_hd__inv_2

* wordline loads: the row's wire, plus the other 15 cells on a data row
CRWL rwl VSS {4.9f*wire}
CRWL_ROW rwl VSS 19f
CREPF rwl_rep_fast VSS {4.9f*wire}
CREPL rwl_rep_low VSS {4.9f*wire}
CPRE pre_b VSS {4.9f*wire}

* one replica in each mode
XREPF rwl_rep_fast pre_b VDD req_fast VDD VSS replica
XREPL rwl_rep_low pre_b VSS req_low VDD VSS replica
CREQF req_fast VSS {5f*wire}
CREQL req_low VSS {5f*wire}

* weak data cell: its RA gate and its storage supply sit 4 sigma low, which shifts both thresholds
VWRWL rwl rwl_weak {dvra}
VWVDD VDD vdd_weak {dvrpd}
XW0 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW1 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW2 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW3 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW4 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW5 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW6 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW7 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW8 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW9 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW10 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW11 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW12 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW13 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW14 VSS VSS VDD VDD rbl_weak VDD VSS bitcell8t
XW15 VSS rwl_weak VDD VDD rbl_weak vdd_weak VSS bitcell8t
CRBLW rbl_weak VSS {crbl*wire}
XSW rbl_weak pre_b VSS qw VDD VSS read_sense
XQW qw VSS VSS VDD VDD qw_y sky130_fd_sc_hd__inv_1
CQW qw VSS {5f*wire}

* nominal data cell for reference
XN0 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN1 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN2 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN3 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN4 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN5 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN6 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN7 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN8 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN9 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN10 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN11 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN12 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN13 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN14 VSS VSS VDD VDD rbl_nom VDD VSS bitcell8t
XN15 VSS rwl VDD VDD rbl_nom VDD VSS bitcell8t
CRBLN rbl_nom VSS {crbl*wire}
XSN rbl_nom pre_b VSS qn VDD VSS read_sense
XQN qn VSS VSS VDD VDD qn_y sky130_fd_sc_hd__inv_1
CQN qn VSS {5f*wire}

* trip point: a bare sense stage swept in DC
VTRIP rblt 0 0
XST rblt VDD VSS qt VDD VSS read_sense

* cell states
.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xn0.q)={vdd} v(xn0.qb)=0
.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xn1.q)={vdd} v(xn1.qb)=0
.ic v(xw2.q)={vdd} v(xw2.qb)=0 v(xn2.q)={vdd} v(xn2.qb)=0
.ic v(xw3.q)={vdd} v(xw3.qb)=0 v(xn3.q)={vdd} v(xn3.qb)=0
.ic v(xw4.q)={vdd} v(xw4.qb)=0 v(xn4.q)={vdd} v(xn4.qb)=0
.ic v(xw5.q)={vdd} v(xw5.qb)=0 v(xn5.q)={vdd} v(xn5.qb)=0
.ic v(xw6.q)={vdd} v(xw6.qb)=0 v(xn6.q)={vdd} v(xn6.qb)=0
.ic v(xw7.q)={vdd} v(xw7.qb)=0 v(xn7.q)={vdd} v(xn7.qb)=0
.ic v(xw8.q)={vdd} v(xw8.qb)=0 v(xn8.q)={vdd} v(xn8.qb)=0
.ic v(xw9.q)={vdd} v(xw9.qb)=0 v(xn9.q)={vdd} v(xn9.qb)=0
.ic v(xw10.q)={vdd} v(xw10.qb)=0 v(xn10.q)={vdd} v(xn10.qb)=0
.ic v(xw11.q)={vdd} v(xw11.qb)=0 v(xn11.q)={vdd} v(xn11.qb)=0
.ic v(xw12.q)={vdd} v(xw12.qb)=0 v(xn12.q)={vdd} v(xn12.qb)=0
.ic v(xw13.q)={vdd} v(xw13.qb)=0 v(xn13.q)={vdd} v(xn13.qb)=0
.ic v(xw14.q)={vdd} v(xw14.qb)=0 v(xn14.q)={vdd} v(xn14.qb)=0
.ic v(xw15.q)=0 v(xw15.qb)={vdd-dvrpd} v(xn15.q)=0 v(xn15.qb)={vdd}

.control
set num_threads=1
save rwl rwl_rep_fast rwl_rep_low pre_b req_fast req_low rbl_weak rbl_nom xsw.so xsn.so xrepf.rblr xrepf.det vdd rblt xst.so
tran 5p 9n
let half = v(vdd)[0]/2
let top = v(vdd)[0]
set halfv = $&half
set topv = $&top

* find the trip point, RBL where SO crosses half supply
dc VTRIP 0 $topv 0.005
let trip = -1
meas dc trip find v(rblt) when v(xst.so)=$halfv fall=1
if trip < 0
  echo "tb_replica: no trip point found"
  quit 1
end
set tripv = $&trip
setplot tran1
let trip = $tripv

* time the weak and nominal cells and both replica taps
let t_rwl = -1
let t_repf = -1
let t_repl = -1
let t_cw = -1
let t_sw = -1
let t_cn = -1
let t_sn = -1
let t_reqf = -1
let t_reql = -1
let t_det = -1
let t_pre = -1
let t_reqf_off = -1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_repf when v(rwl_rep_fast)=$&half rise=1
meas tran t_repl when v(rwl_rep_low)=$&half rise=1
meas tran t_cw when v(rbl_weak)=$&trip fall=1
meas tran t_sw when v(xsw.so)=$&half rise=1
meas tran t_cn when v(rbl_nom)=$&trip fall=1
meas tran t_sn when v(xsn.so)=$&half rise=1
meas tran t_reqf when v(req_fast)=$&half rise=1
meas tran t_reql when v(req_low)=$&half rise=1
meas tran t_det when v(xrepf.det)=$&half rise=1
meas tran t_pre when v(pre_b)=$&half fall=1
meas tran t_reqf_off when v(req_fast)=$&half fall=1
if t_rwl < 0 | t_repf < 0 | t_repl < 0 | t_cw < 0 | t_sw < 0 | t_cn < 0 | t_sn < 0 | t_reqf < 0 | t_reql < 0 | t_det < 0 | t_pre < 0 | t_reqf_off < 0
  echo "tb_replica: a timing measurement failed"
  quit 1
end
let trip_mv = trip*1000
let weak_cross_ps = (t_cw - t_rwl)*1e12
let weak_so_ps = (t_sw - t_rwl)*1e12
let nominal_cross_ps = (t_cn - t_rwl)*1e12
let nominal_so_ps = (t_sn - t_rwl)*1e12
let detect_ps = (t_det - t_repf)*1e12
let fast_tap_ps = (t_reqf - t_repf)*1e12
let low_tap_ps = (t_reql - t_repl)*1e12
let release_ps = (t_reqf_off - t_pre)*1e12
echo "trip_mv = $&trip_mv"
echo "weak_cross_ps = $&weak_cross_ps"
echo "weak_so_ps = $&weak_so_ps"
echo "nominal_cross_ps = $&nominal_cross_ps"
echo "nominal_so_ps = $&nominal_so_ps"
echo "detect_ps = $&detect_ps"
echo "fast_tap_ps = $&fast_tap_ps"
echo "low_tap_ps = $&low_tap_ps"
echo "release_ps = $&release_ps"
let fast_spare_pct = (fast_tap_ps - weak_cross_ps)/weak_cross_ps*100
let low_spare_pct = (low_tap_ps - weak_cross_ps)/weak_cross_ps*100
let fast_lead_ps = fast_tap_ps - weak_so_ps
let low_lead_ps = low_tap_ps - weak_so_ps
echo "fast_spare_pct = $&fast_spare_pct"
echo "low_spare_pct = $&low_spare_pct"
echo "fast_lead_ps = $&fast_lead_ps"
echo "low_lead_ps = $&low_lead_ps"
.endc
.end
