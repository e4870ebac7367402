Control and decoder testbench: read, write, SAE pulse and CLKD margin
.param vdd=1.8
.param mode=1
.param wire=1
.param period={mode > 0.5 ? 10n : 15n}
.param p={period}
.param e=100p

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

* cycles 1 to 8: idle, write 7, read 7, read 8, write 7, write 8, read 7, idle
* Each source is inverted by its kit driver, and inputs move at the falling edge before their cycle.
VCLK sclk 0 pulse({vdd} 0 {p} {e} {e} {p / 2 - e} {p})
VEN sen 0 pwl(0 {vdd} {1.5 * p} {vdd} {1.5 * p + e} 0 {7.5 * p} 0 {7.5 * p + e} {vdd})
VWE swe 0 pwl(0 {vdd} {1.5 * p} {vdd} {1.5 * p + e} 0 {2.5 * p} 0 {2.5 * p + e} {vdd}
+ {4.5 * p} {vdd} {4.5 * p + e} 0 {6.5 * p} 0 {6.5 * p + e} {vdd})
VAL sal 0 pwl(0 {vdd} {1.5 * p} {vdd} {1.5 * p + e} 0 {3.5 * p} 0 {3.5 * p + e} {vdd}
+ {4.5 * p} {vdd} {4.5 * p + e} 0 {5.5 * p} 0 {5.5 * p + e} {vdd} {6.5 * p} {vdd} {6.5 * p + e} 0)
VAH sah 0 pwl(0 {vdd} {3.5 * p} {vdd} {3.5 * p + e} 0 {4.5 * p} 0 {4.5 * p + e} {vdd}
+ {5.5 * p} {vdd} {5.5 * p + e} 0 {6.5 * p} 0 {6.5 * p + e} {vdd})
XDCLK sclk 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
XDEN sen 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_2
XDWE swe 0 0 vdrv vdrv we sky130_fd_sc_hd__inv_2
XDA0 sal 0 0 vdrv vdrv a0 sky130_fd_sc_hd__inv_2
XDA1 sal 0 0 vdrv vdrv a1 sky130_fd_sc_hd__inv_2
XDA2 sal 0 0 vdrv vdrv a2 sky130_fd_sc_hd__inv_2
XDA3 sah 0 0 vdrv vdrv a3 sky130_fd_sc_hd__inv_2

* control and decoder under test
XCTRL clk en we a0 a1 a2 a3 sae_req a0q a1q a2q a3q rd wr wden wclk pre_b sae vdd 0 ctrl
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

* replica wordline, four RA gates and the row wire
XREPL 0 rwl_rep 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
CREP rwl_rep 0 {4.9f*wire}

* precharge gates of 16 columns and the replica, lumped, with the wire
XPREL vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
CPRE pre_b 0 {4.9f*wire}

* SAE into 16 output latches, two gates of 0.5 um each, lumped, with the wire
XSAEN 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSAEP vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
CSAE sae 0 {4.9f*wire}

* WDEN into 16 write drivers and CLK into their registers, lumped, with the wires
XWDN 0 wden 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XWDP vdd wden vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
CWDEN wden 0 {4.9f*wire}
XCKN 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XCKP vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
CCLK clk 0 {4.9f*wire}

* replica stand-in, SAE_REQ follows RWL_REP through kit delay gates
XS1 rwl_rep 0 0 vdrv vdrv s1 sky130_fd_sc_hd__dlygate4sd3_1
XS2 s1 0 0 vdrv vdrv sae_req sky130_fd_sc_hd__buf_2

* second control with SAE_REQ held low, so only the idle cycle can clear its RD
VLOW slow 0 {vdd}
XDLOW slow 0 0 vdrv vdrv req_low sky130_fd_sc_hd__inv_2
XIDLE clk req_low req_low req_low req_low req_low req_low req_low
+ ia0q ia1q ia2q ia3q rd_idle wr_idle wden_idle wclk_idle pre_b_idle sae_idle vdd 0 ctrl

* power-up with RD set in both controls
.ic v(xctrl.xread.rd_m)={vdd} v(xctrl.xread.rd_mb)=0 v(xctrl.xread.rd_s)={vdd} v(xctrl.xread.rd_sb)=0
.ic v(xidle.xread.rd_m)={vdd} v(xidle.xread.rd_mb)=0 v(xidle.xread.rd_s)={vdd} v(xidle.xread.rd_sb)=0

.control
set num_threads=1
option klu
save v(per) v(vdd) v(a0q) v(clk) v(rd) v(wr) v(sae) v(sae_req) v(rwl_rep) v(pre_b) v(rd_idle) v(pre_b_idle)
+ v(xctrl.clkd) v(xctrl.xread.clr) v(xctrl.xread.rd_m)
+ v(xdec.pl0) v(xdec.pl3) v(xdec.ph1) v(xdec.ph2)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
op
let tstop = 9 * v(per)
tran 5p $&tstop 0 50p
let per = v(per)[0]
let vd = v(vdd)[0]
let half = vd / 2
let low = 0.1 * vd
let stop = 9 * per
let failed = 0

* power-up: RD of the idle control still set before the first edge, both cleared after it
let before = 0.5 * per
let after = 1.45 * per
let rd_idle_before = -99
let rd_after = -99
let rd_idle_after = -99
meas tran rd_idle_before find v(rd_idle) at=$&before
meas tran rd_after find v(rd) at=$&after
meas tran rd_idle_after find v(rd_idle) at=$&after
if rd_idle_before < -50 | rd_after < -50 | rd_idle_after < -50
  let failed = failed + 1
end
let rd_powerup_v = rd_after
if rd_idle_after > rd_powerup_v
  let rd_powerup_v = rd_idle_after
end

* clock to RD, PRE_B and RWL in the read of row 8, clock to WWL in the write of row 8
let t4 = 4 * per - 0.1n
let t6 = 6 * per - 0.1n
let clk_rd = -1
let clk_pre = -1
let clk_rwl = -1
let clk_wwl = -1
meas tran clk_rd trig v(clk) val=$&half rise=1 td=$&t4 targ v(rd) val=$&half rise=1 td=$&t4
meas tran clk_pre trig v(clk) val=$&half rise=1 td=$&t4 targ v(pre_b) val=$&half rise=1 td=$&t4
meas tran clk_rwl trig v(clk) val=$&half rise=1 td=$&t4 targ v(rwl8) val=$&half rise=1 td=$&t4
meas tran clk_wwl trig v(clk) val=$&half rise=1 td=$&t6 targ v(wwl8) val=$&half rise=1 td=$&t6
if clk_rd < 0 | clk_pre < 0 | clk_rwl < 0 | clk_wwl < 0
  let failed = failed + 1
end

* SAE pulse of each read, cycles 3, 4 and 7
let sae_width = 1
let sae_rd_fall = 0
let clear_margin = 1
let pre_after_sae = 1
foreach k 3 4 7
  let tk = $k * per - 0.1n
  let tn = ($k + 1) * per - 0.1n
  let w = -1
  let f = -1
  let c = -1
  let r = -1
  meas tran w trig v(sae) val=$&half rise=1 td=$&tk targ v(sae) val=$&half fall=1 td=$&tk
  meas tran f trig v(sae) val=$&half rise=1 td=$&tk targ v(rd) val=$&half fall=1 td=$&tk
  meas tran c trig v(xctrl.xread.clr) val=$&half fall=1 td=$&tk targ v(xctrl.clkd) val=$&half rise=1 td=$&tn
  meas tran r trig v(sae) val=$&half fall=1 td=$&tk targ v(pre_b) val=$&half fall=1 td=$&tk
  if w < 0 | f < 0 | c < 0 | r < 0
    let failed = failed + 1
  end
  if w < sae_width
    let sae_width = w
  end
  if f > sae_rd_fall
    let sae_rd_fall = f
  end
  if r < pre_after_sae
    let pre_after_sae = r
  end
  if c < clear_margin
    let clear_margin = c
  end
end

* CLKD margin: the old row's predecode lines below 10% before RD or WR reaches 10%
let clkd_margin = 1
foreach k 4 5 6 7
  let tk = $k * per - 0.1n
  if $k = 4 | $k = 6
    set lo = pl3
    set hi = ph1
  else
    set lo = pl0
    set hi = ph2
  end
  if $k = 4 | $k = 7
    set enable = rd
  else
    set enable = wr
  end
  let a = -1
  let b = -1
  let g = -1
  meas tran a when v(xdec.$lo)=$&low fall=1 td=$&tk
  meas tran b when v(xdec.$hi)=$&low fall=1 td=$&tk
  meas tran g when v($enable)=$&low rise=1 td=$&tk
  if a < 0 | b < 0 | g < 0
    let failed = failed + 1
  end
  let m = g - a
  if g - b < m
    let m = g - b
  end
  if m < clkd_margin
    let clkd_margin = m
  end
end

* RD register setup: master settled before CLKD rises, write to read and read to write
let rd_setup = 1
foreach k 3 5
  let tk = $k * per - 0.1n
  let tc = $k * per - 0.1n
  let a = -1
  let g = -1
  meas tran a when v(xctrl.xread.rd_m)=$&half cross=1 td=$&tk
  meas tran g when v(xctrl.clkd)=$&half rise=1 td=$&tc
  if a < 0 | g < 0
    let failed = failed + 1
  end
  if g - a < rd_setup
    let rd_setup = g - a
  end
end

* registered address held while the next address arrives at the falling edge
let ta = 3.5 * per
let tb = 4 * per - 0.1n
let aq_low = -99
meas tran aq_low min v(a0q) from=$&ta to=$&tb
let ta = 4.5 * per
let tb = 5 * per - 0.1n
let aq_high = -99
meas tran aq_high max v(a0q) from=$&ta to=$&tb
if aq_low < -50 | aq_high < -50
  let failed = failed + 1
end
let aq_disturb = vd - aq_low
if aq_high > aq_disturb
  let aq_disturb = aq_high
end

* highest unselected wordline voltage from the first edge on
let worst = -1
let n = 0
let t1 = per
while n < 16
  if n < 7 | n > 8
    foreach port rwl wwl
      let pk = -99
      meas tran pk max v($port$&n) from=$&t1 to=$&stop
      if pk < -50
        let failed = failed + 1
      end
      if pk > worst
        let worst = pk
      end
    end
  end
  let n = n + 1
end
* windows of rows 7 and 8 outside their own cycles
let pk = -99
let ta = 1 * per
let tb = 3 * per
meas tran pk max v(rwl7) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 4 * per
let tb = 7 * per
meas tran pk max v(rwl7) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 8 * per
let tb = 9 * per
meas tran pk max v(rwl7) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 1 * per
let tb = 4 * per
meas tran pk max v(rwl8) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 5 * per
let tb = 9 * per
meas tran pk max v(rwl8) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 1 * per
let tb = 2 * per
meas tran pk max v(wwl7) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 3 * per
let tb = 5 * per
meas tran pk max v(wwl7) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 6 * per
let tb = 9 * per
meas tran pk max v(wwl7) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 1 * per
let tb = 6 * per
meas tran pk max v(wwl8) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end
let ta = 7 * per
let tb = 9 * per
meas tran pk max v(wwl8) from=$&ta to=$&tb
if pk > worst
  let worst = pk
end

if failed > 0
  echo "error: $&failed measures failed"
else
  let t_clk_rd_ns = clk_rd * 1e9
  let t_clk_pre_ns = clk_pre * 1e9
  let t_clk_rwl_ns = clk_rwl * 1e9
  let t_clk_wwl_ns = clk_wwl * 1e9
  let sae_width_ns = sae_width * 1e9
  let t_sae_rd_fall_ns = sae_rd_fall * 1e9
  let clkd_margin_ns = clkd_margin * 1e9
  let rd_setup_ns = rd_setup * 1e9
  let clear_release_margin_ns = clear_margin * 1e9
  let pre_after_sae_ns = pre_after_sae * 1e9
  echo "t_clk_rd_ns = $&t_clk_rd_ns"
  echo "t_clk_pre_ns = $&t_clk_pre_ns"
  echo "t_clk_rwl_ns = $&t_clk_rwl_ns"
  echo "t_clk_wwl_ns = $&t_clk_wwl_ns"
  echo "sae_width_ns = $&sae_width_ns"
  echo "t_sae_rd_fall_ns = $&t_sae_rd_fall_ns"
  echo "clkd_margin_ns = $&clkd_margin_ns"
  echo "rd_setup_ns = $&rd_setup_ns"
  echo "clear_release_margin_ns = $&clear_release_margin_ns"
  echo "pre_after_sae_ns = $&pre_after_sae_ns"
  echo "unselected_wl_max_v = $&worst"
  echo "aq_disturb_v = $&aq_disturb"
  echo "rd_idle_before_edge_v = $&rd_idle_before"
  echo "rd_powerup_v = $&rd_powerup_v"
end
.endc
.end
