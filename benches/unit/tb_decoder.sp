Decoder unit testbench: every address read and written once
.param vdd=1.8
.param mode=1
.param wire=1
.param period={mode > 0.5 ? 4n : 8n}

* supplies, macro and drivers apart
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VPER per 0 {period}

* row load, 16 RA gates on RWL and 32 AX gates on WWL lumped, with the 4.9 fF wires
.subckt wl_load RWL WWL VSS
XRA VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
XAX VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.57 as=5.57 pd=38.98 ps=38.98
CRWL RWL VSS {4.9f*wire}
CWWL WWL VSS {4.9f*wire}
.ends

* address counts up once a period, each source inverted by its kit driver
VA0 sa0 0 pulse({vdd} 0 {period + 0.1n} 100p 100p {period - 100p} {2 * period})
VA1 sa1 0 pulse({vdd} 0 {2 * period + 0.1n} 100p 100p {2 * period - 100p} {4 * period})
VA2 sa2 0 pulse({vdd} 0 {4 * period + 0.1n} 100p 100p {4 * period - 100p} {8 * period})
VA3 sa3 0 pulse({vdd} 0 {8 * period + 0.1n} 100p 100p {8 * period - 100p} {16 * period})
VRD srd 0 pulse({vdd} 0 {0.3 * period} 100p 100p {0.2 * period} {period})
VWR swr 0 pulse({vdd} 0 {0.6 * period} 100p 100p {0.2 * period} {period})
XDA0 sa0 0 0 vdrv vdrv a0q sky130_fd_sc_hd__inv_2
XDA1 sa1 0 0 vdrv vdrv a1q sky130_fd_sc_hd__inv_2
XDA2 sa2 0 0 vdrv vdrv a2q sky130_fd_sc_hd__inv_2
XDA3 sa3 0 0 vdrv vdrv a3q sky130_fd_sc_hd__inv_2
XDRD srd 0 0 vdrv vdrv rd sky130_fd_sc_hd__inv_2
XDWR swr 0 0 vdrv vdrv wr sky130_fd_sc_hd__inv_2

* decoder under test
XDEC a0q a1q a2q a3q rd wr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep vdd 0 decoder

* wordline loads
XL0 rwl0 wwl0 0 wl_load
XL1 rwl1 wwl1 0 wl_load
XL2 rwl2 wwl2 0 wl_load
XL3 rwl3 wwl3 0 wl_load
XL4 rwl4 wwl4 0 wl_load
XL5 rwl5 wwl5 0 wl_load
XL6 rwl6 wwl6 0 wl_load
XL7 rwl7 wwl7 0 wl_load
XL8 rwl8 wwl8 0 wl_load
XL9 rwl9 wwl9 0 wl_load
XL10 rwl10 wwl10 0 wl_load
XL11 rwl11 wwl11 0 wl_load
XL12 rwl12 wwl12 0 wl_load
XL13 rwl13 wwl13 0 wl_load
XL14 rwl14 wwl14 0 wl_load
XL15 rwl15 wwl15 0 wl_load

* replica wordline load, four RA gates and the row wire
XREPL 0 rwl_rep 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
CREP rwl_rep 0 {4.9f*wire}

.control
set num_threads=1
option klu
save v(per) v(vdd) v(a3q) v(rd) v(wr) v(rwl_rep) v(xdec.pl3) v(xdec.ph1)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
op
let tstop = 16 * v(per)
tran 5p $&tstop 0 20p
let per = v(per)[0]
let vd = v(vdd)[0]
let half = vd / 2
let low = 0.1 * vd
let high = 0.9 * vd
let stop = 16 * per

* check the selected row of each cycle and the highest unselected line
let errors = 0
let missing = 0
let worst = -1
let n = 0
while n < 16
  let t0 = n * per
  let t1 = t0 + per
  foreach port rwl wwl
    let pk = -99
    meas tran pk max v($port$&n) from=$&t0 to=$&t1
    if pk < -50
      let missing = missing + 1
    end
    if pk < high
      echo "row $&n $port did not rise: $&pk V"
      let errors = errors + 1
    end
    if n > 0
      let pk = -99
      meas tran pk max v($port$&n) from=0 to=$&t0
      if pk < -50
        let missing = missing + 1
      end
      if pk > worst
        let worst = pk
      end
    end
    if n < 15
      let pk = -99
      meas tran pk max v($port$&n) from=$&t1 to=$&stop
      if pk < -50
        let missing = missing + 1
      end
      if pk > worst
        let worst = pk
      end
    end
  end
  let n = n + 1
end
if worst > half
  let errors = errors + 1
end

* time row 8 after the 7 to 8 change, where every address bit flips
let t8 = 8 * per
let t9 = 9 * per
let rd_rwl = -1
let rd_rwl_fall = -1
let rwl_rise = -1
let wr_wwl = -1
let wwl_rise = -1
let rep_skew = -99
let a_line = -1
meas tran rd_rwl trig v(rd) val=$&half rise=1 td=$&t8 targ v(rwl8) val=$&half rise=1 td=$&t8
meas tran rd_rwl_fall trig v(rd) val=$&half fall=1 td=$&t8 targ v(rwl8) val=$&half fall=1 td=$&t8
meas tran rwl_rise trig v(rwl8) val=$&low rise=1 td=$&t8 targ v(rwl8) val=$&high rise=1 td=$&t8
meas tran wr_wwl trig v(wr) val=$&half rise=1 td=$&t8 targ v(wwl8) val=$&half rise=1 td=$&t8
meas tran wwl_rise trig v(wwl8) val=$&low rise=1 td=$&t8 targ v(wwl8) val=$&high rise=1 td=$&t8
meas tran rep_skew trig v(rwl8) val=$&half rise=1 td=$&t8 targ v(rwl_rep) val=$&half rise=1 td=$&t8
meas tran a_line trig v(a3q) val=$&half rise=1 td=$&t8 targ v(xdec.pl3) val=$&low fall=1 td=$&t8
let a_line_hi = -1
meas tran a_line_hi trig v(a3q) val=$&half rise=1 td=$&t8 targ v(xdec.ph1) val=$&low fall=1 td=$&t8
if a_line_hi > a_line
  let a_line = a_line_hi
end

if missing > 0
  echo "error: $&missing wordline measures failed"
else
  if rd_rwl < 0 | rd_rwl_fall < 0 | rwl_rise < 0 | wr_wwl < 0 | wwl_rise < 0 | rep_skew < -98 | a_line < 0
    echo "error: a timing measure of row 8 failed"
  else
    let t_rd_rwl_ns = rd_rwl * 1e9
    let t_rd_rwl_fall_ns = rd_rwl_fall * 1e9
    let rwl_rise_ns = rwl_rise * 1e9
    let t_wr_wwl_ns = wr_wwl * 1e9
    let wwl_rise_ns = wwl_rise * 1e9
    let rep_skew_ns = rep_skew * 1e9
    let t_addr_line_low_ns = a_line * 1e9
    echo "decode_errors = $&errors"
    echo "unselected_wl_max_v = $&worst"
    echo "t_rd_rwl_ns = $&t_rd_rwl_ns"
    echo "t_rd_rwl_fall_ns = $&t_rd_rwl_fall_ns"
    echo "rwl_rise_ns = $&rwl_rise_ns"
    echo "t_wr_wwl_ns = $&t_wr_wwl_ns"
    echo "wwl_rise_ns = $&wwl_rise_ns"
    echo "rep_skew_ns = $&rep_skew_ns"
    echo "t_addr_line_low_ns = $&t_addr_line_low_ns"
  end
end
.endc
.end
