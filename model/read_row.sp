* Read of the critical row, segment delays for the model

.param mode=1
.param v_trip={vdd/2}

* A shorter cycle than the macro's rating, because only the last read is timed and each read ends well inside it.
.param tper={mode > 0.5 ? 6n : 9n}

* control, decoder and replica as in the critical path
VDD vdd 0 {vdd}
XCTRL clk en we a0 a1 a2 a3 sae_req a0q a1q a2q a3q rd wr wden wclk pre_b sae vdd 0 ctrl
XDEC a0q a1q a2q a3q rd wr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl_rep vdd 0 decoder
XREP rwl_rep pre_b mode sae_req vdd 0 replica

* rows 14 and 15 across 16 columns, holding opposite data, write port idle
XLAST0 0 rwl14 vdd vdd rbl0 vdd 0 bitcell8t
XCELL0 0 rwl15 vdd vdd rbl0 vdd 0 bitcell8t
XSENSE0 rbl0 pre_b sae q0 vdd 0 read_sense
XLAST1 0 rwl14 vdd vdd rbl1 vdd 0 bitcell8t
XCELL1 0 rwl15 vdd vdd rbl1 vdd 0 bitcell8t
XSENSE1 rbl1 pre_b sae q1 vdd 0 read_sense
XLAST2 0 rwl14 vdd vdd rbl2 vdd 0 bitcell8t
XCELL2 0 rwl15 vdd vdd rbl2 vdd 0 bitcell8t
XSENSE2 rbl2 pre_b sae q2 vdd 0 read_sense
XLAST3 0 rwl14 vdd vdd rbl3 vdd 0 bitcell8t
XCELL3 0 rwl15 vdd vdd rbl3 vdd 0 bitcell8t
XSENSE3 rbl3 pre_b sae q3 vdd 0 read_sense
XLAST4 0 rwl14 vdd vdd rbl4 vdd 0 bitcell8t
XCELL4 0 rwl15 vdd vdd rbl4 vdd 0 bitcell8t
XSENSE4 rbl4 pre_b sae q4 vdd 0 read_sense
XLAST5 0 rwl14 vdd vdd rbl5 vdd 0 bitcell8t
XCELL5 0 rwl15 vdd vdd rbl5 vdd 0 bitcell8t
XSENSE5 rbl5 pre_b sae q5 vdd 0 read_sense
XLAST6 0 rwl14 vdd vdd rbl6 vdd 0 bitcell8t
XCELL6 0 rwl15 vdd vdd rbl6 vdd 0 bitcell8t
XSENSE6 rbl6 pre_b sae q6 vdd 0 read_sense
XLAST7 0 rwl14 vdd vdd rbl7 vdd 0 bitcell8t
XCELL7 0 rwl15 vdd vdd rbl7 vdd 0 bitcell8t
XSENSE7 rbl7 pre_b sae q7 vdd 0 read_sense
XLAST8 0 rwl14 vdd vdd rbl8 vdd 0 bitcell8t
XCELL8 0 rwl15 vdd vdd rbl8 vdd 0 bitcell8t
XSENSE8 rbl8 pre_b sae q8 vdd 0 read_sense
XLAST9 0 rwl14 vdd vdd rbl9 vdd 0 bitcell8t
XCELL9 0 rwl15 vdd vdd rbl9 vdd 0 bitcell8t
XSENSE9 rbl9 pre_b sae q9 vdd 0 read_sense
XLAST10 0 rwl14 vdd vdd rbl10 vdd 0 bitcell8t
XCELL10 0 rwl15 vdd vdd rbl10 vdd 0 bitcell8t
XSENSE10 rbl10 pre_b sae q10 vdd 0 read_sense
XLAST11 0 rwl14 vdd vdd rbl11 vdd 0 bitcell8t
XCELL11 0 rwl15 vdd vdd rbl11 vdd 0 bitcell8t
XSENSE11 rbl11 pre_b sae q11 vdd 0 read_sense
XLAST12 0 rwl14 vdd vdd rbl12 vdd 0 bitcell8t
XCELL12 0 rwl15 vdd vdd rbl12 vdd 0 bitcell8t
XSENSE12 rbl12 pre_b sae q12 vdd 0 read_sense
XLAST13 0 rwl14 vdd vdd rbl13 vdd 0 bitcell8t
XCELL13 0 rwl15 vdd vdd rbl13 vdd 0 bitcell8t
XSENSE13 rbl13 pre_b sae q13 vdd 0 read_sense
XLAST14 0 rwl14 vdd vdd rbl14 vdd 0 bitcell8t
XCELL14 0 rwl15 vdd vdd rbl14 vdd 0 bitcell8t
XSENSE14 rbl14 pre_b sae q14 vdd 0 read_sense

* the drawn column at the far end, with every row of the decoder
XCOL15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wclk 0 wden pre_b sae q15 vdd 0 column

* wires of the critical path level
CRBL0 rbl0 0 6.33f
CRBL1 rbl1 0 6.33f
CRBL2 rbl2 0 6.33f
CRBL3 rbl3 0 6.33f
CRBL4 rbl4 0 6.33f
CRBL5 rbl5 0 6.33f
CRBL6 rbl6 0 6.33f
CRBL7 rbl7 0 6.33f
CRBL8 rbl8 0 6.33f
CRBL9 rbl9 0 6.33f
CRBL10 rbl10 0 6.33f
CRBL11 rbl11 0 6.33f
CRBL12 rbl12 0 6.33f
CRBL13 rbl13 0 6.33f
CRBL14 rbl14 0 6.33f
CRWL14 rwl14 0 8.36f
CRWL15 rwl15 0 8.36f
CRWL_REP rwl_rep 0 8.36f
CPRE_B pre_b 0 8.36f
CSAE sae 0 8.36f

* input drivers, kit inverters on their own supply
VDRV vdrv 0 {vdd}
Vclk clk_src 0 PULSE({vdd} 0 {1*tper} 1e-10 1e-10 {tper/2-1e-10} {tper})
Vmode mode_src 0 {vdd*(1-mode)}
Ven en_src 0 PWL(0 {vdd} {2.5*tper-5e-11} {vdd} {2.5*tper+5e-11} 0)
Vwe we_src 0 {vdd}
Vaddress a_src 0 0
Vaddress0 a0_src 0 PWL(0 {vdd} {3.5*tper-5e-11} {vdd} {3.5*tper+5e-11} 0)
Xdrv_clk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
Xdrv_mode mode_src 0 0 vdrv vdrv mode sky130_fd_sc_hd__inv_2
Xdrv_en en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_2
Xdrv_we we_src 0 0 vdrv vdrv we sky130_fd_sc_hd__inv_2
Xdrv_a0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__inv_2
Xdrv_a1 a_src 0 0 vdrv vdrv a1 sky130_fd_sc_hd__inv_2
Xdrv_a2 a_src 0 0 vdrv vdrv a2 sky130_fd_sc_hd__inv_2
Xdrv_a3 a_src 0 0 vdrv vdrv a3 sky130_fd_sc_hd__inv_2

* output loads, a register input and its wire
Xload0 q0 0 0 vdrv vdrv qload0 sky130_fd_sc_hd__inv_1
Cload0 q0 0 5f
Xload1 q1 0 0 vdrv vdrv qload1 sky130_fd_sc_hd__inv_1
Cload1 q1 0 5f
Xload2 q2 0 0 vdrv vdrv qload2 sky130_fd_sc_hd__inv_1
Cload2 q2 0 5f
Xload3 q3 0 0 vdrv vdrv qload3 sky130_fd_sc_hd__inv_1
Cload3 q3 0 5f
Xload4 q4 0 0 vdrv vdrv qload4 sky130_fd_sc_hd__inv_1
Cload4 q4 0 5f
Xload5 q5 0 0 vdrv vdrv qload5 sky130_fd_sc_hd__inv_1
Cload5 q5 0 5f
Xload6 q6 0 0 vdrv vdrv qload6 sky130_fd_sc_hd__inv_1
Cload6 q6 0 5f
Xload7 q7 0 0 vdrv vdrv qload7 sky130_fd_sc_hd__inv_1
Cload7 q7 0 5f
Xload8 q8 0 0 vdrv vdrv qload8 sky130_fd_sc_hd__inv_1
Cload8 q8 0 5f
Xload9 q9 0 0 vdrv vdrv qload9 sky130_fd_sc_hd__inv_1
Cload9 q9 0 5f
Xload10 q10 0 0 vdrv vdrv qload10 sky130_fd_sc_hd__inv_1
Cload10 q10 0 5f
Xload11 q11 0 0 vdrv vdrv qload11 sky130_fd_sc_hd__inv_1
Cload11 q11 0 5f
Xload12 q12 0 0 vdrv vdrv qload12 sky130_fd_sc_hd__inv_1
Cload12 q12 0 5f
Xload13 q13 0 0 vdrv vdrv qload13 sky130_fd_sc_hd__inv_1
Cload13 q13 0 5f
Xload14 q14 0 0 vdrv vdrv qload14 sky130_fd_sc_hd__inv_1
Cload14 q14 0 5f
Xload15 q15 0 0 vdrv vdrv qload15 sky130_fd_sc_hd__inv_1
Cload15 q15 0 5f

* row 15 holds 0 in even columns and 1 in odd ones, row 14 the inverse, the other rows of the drawn column 1
* The far column's latch starts holding a 1, so that the read of row 14 drives its Q low.
.ic v(xcol15.xsense_lat)=0 v(q15)={vdd}
.ic v(xcol15.xc0_q)={1*vdd} v(xcol15.xc0_qb)={0*vdd} v(xcol15.xc1_q)={1*vdd} v(xcol15.xc1_qb)={0*vdd} v(xcol15.xc2_q)={1*vdd} v(xcol15.xc2_qb)={0*vdd} v(xcol15.xc3_q)={1*vdd} v(xcol15.xc3_qb)={0*vdd}
.ic v(xcol15.xc4_q)={1*vdd} v(xcol15.xc4_qb)={0*vdd} v(xcol15.xc5_q)={1*vdd} v(xcol15.xc5_qb)={0*vdd} v(xcol15.xc6_q)={1*vdd} v(xcol15.xc6_qb)={0*vdd} v(xcol15.xc7_q)={1*vdd} v(xcol15.xc7_qb)={0*vdd}
.ic v(xcol15.xc8_q)={1*vdd} v(xcol15.xc8_qb)={0*vdd} v(xcol15.xc9_q)={1*vdd} v(xcol15.xc9_qb)={0*vdd} v(xcol15.xc10_q)={1*vdd} v(xcol15.xc10_qb)={0*vdd} v(xcol15.xc11_q)={1*vdd} v(xcol15.xc11_qb)={0*vdd}
.ic v(xcol15.xc12_q)={1*vdd} v(xcol15.xc12_qb)={0*vdd} v(xcol15.xc13_q)={1*vdd} v(xcol15.xc13_qb)={0*vdd} v(xcol15.xc14_q)={0*vdd} v(xcol15.xc14_qb)={1*vdd} v(xcol15.xc15_q)={1*vdd} v(xcol15.xc15_qb)={0*vdd}
.ic v(xcell0.q)={0*vdd} v(xcell0.qb)={1*vdd} v(xlast0.q)={1*vdd} v(xlast0.qb)={0*vdd} v(xcell1.q)={1*vdd} v(xcell1.qb)={0*vdd} v(xlast1.q)={0*vdd} v(xlast1.qb)={1*vdd} v(xcell2.q)={0*vdd} v(xcell2.qb)={1*vdd} v(xlast2.q)={1*vdd} v(xlast2.qb)={0*vdd} v(xcell3.q)={1*vdd} v(xcell3.qb)={0*vdd} v(xlast3.q)={0*vdd} v(xlast3.qb)={1*vdd}
.ic v(xcell4.q)={0*vdd} v(xcell4.qb)={1*vdd} v(xlast4.q)={1*vdd} v(xlast4.qb)={0*vdd} v(xcell5.q)={1*vdd} v(xcell5.qb)={0*vdd} v(xlast5.q)={0*vdd} v(xlast5.qb)={1*vdd} v(xcell6.q)={0*vdd} v(xcell6.qb)={1*vdd} v(xlast6.q)={1*vdd} v(xlast6.qb)={0*vdd} v(xcell7.q)={1*vdd} v(xcell7.qb)={0*vdd} v(xlast7.q)={0*vdd} v(xlast7.qb)={1*vdd}
.ic v(xcell8.q)={0*vdd} v(xcell8.qb)={1*vdd} v(xlast8.q)={1*vdd} v(xlast8.qb)={0*vdd} v(xcell9.q)={1*vdd} v(xcell9.qb)={0*vdd} v(xlast9.q)={0*vdd} v(xlast9.qb)={1*vdd} v(xcell10.q)={0*vdd} v(xcell10.qb)={1*vdd} v(xlast10.q)={1*vdd} v(xlast10.qb)={0*vdd} v(xcell11.q)={1*vdd} v(xcell11.qb)={0*vdd} v(xlast11.q)={0*vdd} v(xlast11.qb)={1*vdd}
.ic v(xcell12.q)={0*vdd} v(xcell12.qb)={1*vdd} v(xlast12.q)={1*vdd} v(xlast12.qb)={0*vdd} v(xcell13.q)={1*vdd} v(xcell13.qb)={0*vdd} v(xlast13.q)={0*vdd} v(xlast13.qb)={1*vdd} v(xcell14.q)={0*vdd} v(xcell14.qb)={1*vdd} v(xlast14.q)={1*vdd} v(xlast14.qb)={0*vdd}

.save v(clk) v(rd) v(rwl_rep) v(xrep.rblr) v(sae_req) v(q0) v(q1) v(q14) v(q15)
.tran 0.05n {4.75*tper} uic

* segments of the read of row 15 at the fourth edge
.meas tran t_launch trig v(clk) val={vdd/2} rise=1 td={3.75*tper} targ v(rd) val={vdd/2} rise=1 td={3.75*tper}
.meas tran t_wordline trig v(rd) val={vdd/2} rise=1 td={3.75*tper} targ v(rwl_rep) val={vdd/2} rise=1 td={3.75*tper}
.meas tran t_bitline trig v(rwl_rep) val={vdd/2} rise=1 td={3.75*tper} targ v(xrep.rblr) val={v_trip} fall=1 td={3.75*tper}
.meas tran t_tap trig v(xrep.rblr) val={v_trip} fall=1 td={3.75*tper} targ v(sae_req) val={vdd/2} rise=1 td={3.75*tper}
.meas tran t_sae_q_fall trig v(sae_req) val={vdd/2} rise=1 td={3.75*tper} targ v(q0) val={vdd/2} fall=1 td={3.75*tper}
.meas tran t_sae_q_rise trig v(sae_req) val={vdd/2} rise=1 td={3.75*tper} targ v(q1) val={vdd/2} rise=1 td={3.75*tper}
.meas tran t_sae_q_far trig v(sae_req) val={vdd/2} rise=1 td={3.75*tper} targ v(q15) val={vdd/2} rise=1 td={3.75*tper}

* the far column's falling Q, in the read of row 14 at the third edge
.meas tran t_sae_q_far_fall trig v(sae_req) val={vdd/2} rise=1 td={2.75*tper} targ v(q15) val={vdd/2} fall=1 td={2.75*tper}
.end
