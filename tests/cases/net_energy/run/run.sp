* small macro, two columns
.param vdd=1.8
.include cells.spice

.subckt sram16x16 CLK RWL Q0 Q1 VDD VSS
XCTRL CLK PRE_B VDD VSS ctrl
XCOL0 RWL PRE_B Q0 VDD VSS column
XCOL1 RWL PRE_B Q1 VDD VSS column
CPRE_B PRE_B VSS 8f
.ends

* supplies, inputs and the output load
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
Vclk clk_src 0 PULSE({vdd} 0 10n 0.1n 0.1n 4.9n 10n)
XDN clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDP clk clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15
Vrwl rwl 0 PWL(0 0 11n 0 11.1n {vdd} 15n {vdd} 15.1n 0)
Xsram clk rwl q0 q1 vdd 0 sram16x16
Cload0 q0 0 5f
Cload1 q1 0 5f

.save vdd#branch
.tran 0.1n 30n
.meas tran read_charge integ i(VDD) from=10n to=20n
.meas tran read_energy_pj param='-read_charge*vdd*1e12'
.end
