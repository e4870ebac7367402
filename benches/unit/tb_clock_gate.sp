* Write clock gate testbench: WCLK pulses only in write cycles
.param mode=1

* supplies
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* clock through a kit inverter, first rising edge at 10 ns, 10 ns period
Vclk clk_src 0 PULSE({vdd} 0 10n 0.1n 0.1n 4.9n 10n)
XDCLK clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2

* cycles from 10 ns: idle, write, read, write, write, read, idle, read
* sources inverted for the kit inverters; the early set changes at the clock's fall, the late set
* 0.4 ns before the next rise
Ven en_src 0 PWL(0 {vdd} 14.95n {vdd} 15.05n 0 64.95n 0 65.05n {vdd} 74.95n {vdd} 75.05n 0)
Vwe we_src 0 PWL(0 {vdd} 14.95n {vdd} 15.05n 0 24.95n 0 25.05n {vdd} 34.95n {vdd} 35.05n 0 54.95n 0 55.05n {vdd})
Venl enl_src 0 PWL(0 {vdd} 19.55n {vdd} 19.65n 0 69.55n 0 69.65n {vdd} 79.55n {vdd} 79.65n 0)
Vwel wel_src 0 PWL(0 {vdd} 19.55n {vdd} 19.65n 0 29.55n 0 29.65n {vdd} 39.55n {vdd} 39.65n 0 59.55n 0 59.65n {vdd})
Vlow low_src 0 {vdd}
XDEN en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_2
XDWE we_src 0 0 vdrv vdrv we sky130_fd_sc_hd__inv_2
XDENL enl_src 0 0 vdrv vdrv enl sky130_fd_sc_hd__inv_2
XDWEL wel_src 0 0 vdrv vdrv wel sky130_fd_sc_hd__inv_2
XDLOW low_src 0 0 vdrv vdrv low sky130_fd_sc_hd__inv_2

* two controls, WCLK loaded by 16 register clock inputs and the wire
XEARLY clk en we low low low low low a0q a1q a2q a3q rd wr wden wclk pre_b sae vdd 0 ctrl
XLATE clk enl wel low low low low low b0q b1q b2q b3q rdl wrl wdenl wclkl pre_bl sael vdd 0 ctrl
CWCLK wclk 0 43f
CWCLKL wclkl 0 43f
.ic v(xearly.xread.rd_s)=0 v(xearly.xread.rd_sb)={vdd} v(xlate.xread.rd_s)=0 v(xlate.xread.rd_sb)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(wclk) v(wclkl)
tran 10p 90n
let half = v(vdd)[0]/2

* count WCLK pulses and take its highest level outside the write cycles
foreach node wclk wclkl
  let top = 0
  let pulses = 0
  foreach start 10 30 60 70 80
    let level = -1
    let t0 = $start*1e-9
    let t1 = t0 + 10e-9
    meas tran level max v($node) from=$&t0 to=$&t1
    if level < -0.5
      echo "tb_clock_gate: no level of $node from $start ns"
      quit 1
    end
    if level > top
      let top = level
    end
  end
  foreach start 20 40 50
    let level = -1
    let t0 = $start*1e-9
    let t1 = t0 + 10e-9
    meas tran level max v($node) from=$&t0 to=$&t1
    if level > half
      let pulses = pulses + 1
    end
  end
  let idle_mv = top*1000
  echo "{$node}_idle_max_mv = $&idle_mv"
  echo "{$node}_write_pulses = $&pulses"
end
.endc
.end
