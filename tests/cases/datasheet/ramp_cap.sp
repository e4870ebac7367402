* Known capacitors charged by the pin_cap testbench's ramps

* 20 fF on CLK and 35 fF on EN, each behind 1 kOhm of wire
VDD vdd 0 1.8
Vclk clk 0 PWL(0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 0)
Ven en 0 PWL(0 0 10n 0 10.1n 1.8 14n 1.8 14.1n 0)
Vwe we 0 0
Rclk clk clk_load 1k
Cclk clk_load 0 20f
Ren en en_load 1k
Cen en_load 0 35f

.tran 10p 18n 1n 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ramp_cap.txt v(vdd) v(clk) vclk#branch v(en) ven#branch v(we)
.endc
.end
