* Write driver testbench
.param mode=1
.param wire=1

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* drive inputs through kit inverters, sources inverted
VCLK clk_in 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
VD d_in 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
VWDEN wden_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
VWWL wwl_in 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0 6.5n 0 6.6n {vdd} 12.5n {vdd} 12.6n 0 16.5n 0 16.6n {vdd})
XDCLK clk_in VSS VSS VDD VDD clk sky130_fd_sc_hd__inv_2
XDD d_in VSS VSS VDD VDD d sky130_fd_sc_hd__inv_2
XDWDEN wden_in VSS VSS VDD VDD wden sky130_fd_sc_hd__inv_2
XDWWL wwl_in VSS VSS VDD VDD wwl sky130_fd_sc_hd__inv_2

* load the write wordline with the rest of its row
CWWL wwl VSS {4.9f*wire}
CWWL_ROW wwl VSS 33f

* column slice, row 15 is written
XC0 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC1 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC2 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC3 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC4 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC5 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC6 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC7 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC8 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC9 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC10 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC11 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC12 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC13 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC14 VSS VSS wbl wblb VDD VDD VSS bitcell8t
XC15 wwl VSS wbl wblb VDD VDD VSS bitcell8t
CWBL wbl VSS {3.07f*wire}
CWBLB wblb VSS {3.07f*wire}
XWD clk d wden wbl wblb VDD VSS write_driver

* every cell starts at 1, the register at 1
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xwd.s)={vdd} v(xwd.sb)=0 v(xwd.sf)={vdd}

.control
set num_threads=1
save clk wwl wbl wblb xc15.q xc15.qb vdd
tran 5p 20n

let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let t_clk0 = -1
let t_bl0 = -1
let t_wwl0 = -1
let t_flip0 = -1
let t_clk1 = -1
let t_bl1 = -1
let t_wwl1 = -1
let t_flip1 = -1
let wbl_max0 = -1
let wblb_max1 = -1
meas tran t_clk0 when v(clk)=$&half rise=1
meas tran t_bl0 when v(wbl)=$&half fall=1
meas tran t_wwl0 when v(wwl)=$&half rise=1
meas tran t_flip0 when v(xc15.q)=v(xc15.qb) fall=1
meas tran t_clk1 when v(clk)=$&half rise=2
meas tran t_bl1 when v(wblb)=$&half fall=2
meas tran t_wwl1 when v(wwl)=$&half rise=2
meas tran t_flip1 when v(xc15.q)=v(xc15.qb) rise=1
meas tran wbl_max0 max v(wbl) from=3n to=6n
meas tran wblb_max1 max v(wblb) from=13n to=16n
if t_clk0 < 0 | t_bl0 < 0 | t_wwl0 < 0 | t_flip0 < 0 | t_clk1 < 0 | t_bl1 < 0 | t_wwl1 < 0 | t_flip1 < 0
  echo "tb_write_driver: a write did not complete"
  quit 1
end
if t_flip0 < t_wwl0 | t_flip1 < t_wwl1 | t_bl1 < t_clk1 | t_bl0 < t_clk0
  echo "tb_write_driver: the cell flipped before its wordline rose"
  quit 1
end
let clk_to_wbl_ps = (t_bl0 - t_clk0)*1e12
let clk_to_wblb_ps = (t_bl1 - t_clk1)*1e12
let write0_ps = (t_flip0 - t_wwl0)*1e12
let write1_ps = (t_flip1 - t_wwl1)*1e12
let wbl_low_mv = wbl_max0*1000
let wblb_low_mv = wblb_max1*1000
echo "clk_to_wbl_ps = $&clk_to_wbl_ps"
echo "clk_to_wblb_ps = $&clk_to_wblb_ps"
echo "write0_ps = $&write0_ps"
echo "write1_ps = $&write1_ps"
echo "wbl_low_mv = $&wbl_low_mv"
echo "wblb_low_mv = $&wblb_low_mv"
.endc
.end
