* Column write and read testbench
.param mode=1

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* drive the ports through kit inverters from inverted sources with 100 ps edges
* Row 5 is written with 0 and read, then written with 1 and read; every other wordline is held low.
VCLK clk_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd})
VD d_in 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
VWDEN wden_in 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0 7n 0 7.1n {vdd} 22.2n {vdd} 22.3n 0 27n 0 27.1n {vdd})
VWWL wwl_in 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd} 23n {vdd} 23.1n 0 26n 0 26.1n {vdd})
VPRE pre_in 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 15.5n 0 15.6n {vdd} 32n {vdd} 32.1n 0 35.5n 0 35.6n {vdd})
VRWL rwl_in 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 15n 0 15.1n {vdd} 32.5n {vdd} 32.6n 0 35n 0 35.1n {vdd})
VSAE sae_in 0 pwl(0 {vdd} 13.5n {vdd} 13.6n 0 14.5n 0 14.6n {vdd} 33.5n {vdd} 33.6n 0 34.5n 0 34.6n {vdd})
XDCLK clk_in VSS VSS VDD VDD wclk sky130_fd_sc_hd__inv_2
XDD d_in VSS VSS VDD VDD d sky130_fd_sc_hd__inv_2
XDWDEN wden_in VSS VSS VDD VDD wden sky130_fd_sc_hd__inv_2
XDWWL wwl_in VSS VSS VDD VDD wwl5 sky130_fd_sc_hd__inv_2
XDPRE pre_in VSS VSS VDD VDD pre_b sky130_fd_sc_hd__inv_2
XDRWL rwl_in VSS VSS VDD VDD rwl5 sky130_fd_sc_hd__inv_2
XDSAE sae_in VSS VSS VDD VDD sae sky130_fd_sc_hd__inv_2
XDWIDLE VDD VSS VSS VDD VDD wwl_idle sky130_fd_sc_hd__inv_2
XDRIDLE VDD VSS VSS VDD VDD rwl_idle sky130_fd_sc_hd__inv_2

* column under test
XCOL wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl5 wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl5 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle wclk d wden pre_b sae q VDD VSS column

* load Q with a register's D pin and its wire
XLOAD q VSS VSS VDD VDD q_load sky130_fd_sc_hd__inv_1
CQ q VSS 5f

.control
set num_threads=1
save q wclk wwl5 rwl5 sae vdd
tran 10p 38n

let half = v(vdd)[0]/2
let t_sae0 = -1
let t_sae1 = -1
meas tran t_sae0 when v(sae)=$&half fall=1
meas tran t_sae1 when v(sae)=$&half fall=2
if t_sae0 < 0 | t_sae1 < 0
  echo "column_rw: the sense enable never fell"
  quit 1
end
meas tran q_read0 find v(q) at=16n
meas tran q_read1 find v(q) at=36n
let bit_errors = 0
if q_read0 > half
  let bit_errors = bit_errors + 1
end
if q_read1 < half
  let bit_errors = bit_errors + 1
end
let q_read0_mv = q_read0*1000
let q_read1_mv = q_read1*1000
echo "q_read0_mv = $&q_read0_mv"
echo "q_read1_mv = $&q_read1_mv"
echo "bit_errors = $&bit_errors"
.endc
.end
