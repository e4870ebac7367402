* Input pin capacitance of the whole macro, charge per edge from ideal sources

.param mode=1
.include ../../cells/sram16x16.spice

* macro and supply, outputs open
VDD vdd 0 {vdd}
Xsram clk en we mode a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram16x16

* measured pins, 100 ps rail-to-rail ramps, 5 ns apart
* CLK rises at 1 ns for the idle cycle that clears RD after power-up, before the saved data starts.
* The write clock gate is opened by EN at 70 ns and WE at 75 ns, so CLK at 80 ns and 85 ns toggles WCLK
* and writes word 0.
Vclk clk 0 PWL(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0
+ 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0)
Ven en 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 70n 0 70.1n {vdd} 95n {vdd} 95.1n 0)
Vwe we 0 PWL(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 75n 0 75.1n {vdd} 90n {vdd} 90.1n 0)
Vmode mode 0 PWL(0 {vdd*mode} 40n {vdd*mode} 40.1n {vdd*(1-mode)} 45n {vdd*(1-mode)} 45.1n {vdd*mode})
Va0 a0 0 PWL(0 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
Vd0 d0 0 PWL(0 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0)

* other inputs idle and low
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0
Vd10 d10 0 0
Vd11 d11 0 0
Vd12 d12 0 0
Vd13 d13 0 0
Vd14 d14 0 0
Vd15 d15 0 0

* saved nodes
.save v(vdd) v(clk) vclk#branch v(en) ven#branch v(we) vwe#branch v(mode) vmode#branch
+ v(a0) va0#branch v(d0) vd0#branch

* Cap the step at a fifth of the ramp, because the charge is integrated from the saved current samples.
.tran 10p 100n 8n 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pin_cap.txt v(vdd) v(clk) vclk#branch v(en) ven#branch v(we) vwe#branch v(mode) vmode#branch v(a0) va0#branch v(d0) vd0#branch
.endc
.end
