Crossings of the operating ranges
=================================

The corners of the sign-off configuration sit at the ends of each range one at a time. The crossings
below combine the ends that no corner holds together, and each block's shortest testbench runs once at
each of them, outside CI. You run them with ``make crossings``, which calls ``signoff sim`` on the
configuration ``benches/unit/crossings.toml`` and prints the table with ``benches/crossings.py``. All
figures are schematic, with the estimated wire loads of the testbenches.

=================  =======  ======  ======  ========  =====  =====================================
Case               Process  Supply  Temp.   Res, cap  Wire   Why
=================  =======  ======  ======  ========  =====  =====================================
snfp               fs       1.62 V  -20 C   nominal   1      corner not run before on these blocks
fnsp               sf       1.98 V  85 C    nominal   1      corner not run before on these blocks
ss_cold_fast       ss       1.62 V  -20 C   high      1      slow and cold, fast mode's lowest supply
ss_cold_low        ss       1.35 V  0 C     high      1      slow and cold, low mode's lowest supply
snfp_cold_low      fs       1.35 V  0 C     nominal   1      write-worst NMOS at the low supply
ff_hot_low         ff       1.35 V  70 C    low       1      fast and hot at the low mode's supply
fnsp_hot_low       sf       1.35 V  70 C    nominal   1      leakiest NMOS against the weakest keeper
ss_wire_low        ss       1.62 V  -20 C   low       0.7    light wires against slow transistors
ff_wire_high       ff       1.98 V  85 C    high      1.3    heavy wires against fast transistors
=================  =======  ======  ======  ========  =====  =====================================

The low-mode cases run with MODE = 0. The wire column scales every estimated wire capacitor of the
testbenches (parameter ``wire``), and 0.7 and 1.3 bracket the error of an estimate made before the
block is drawn. The kit's resistor and capacitor corners follow the same column.

Each testbench is judged on the figures that show its block working.

============  ===================================================  ================
Testbench     Figure                                               Bound
============  ===================================================  ================
read_sense    stay-high bitline above the trip when SAE falls      at least 150 mV
              (fire_margin_mv), and after a long hold
              (long_hold_margin_mv)
replica       spare of the fast and low taps over the 4-sigma-     at least 15%
              weak cell's crossing (fast_spare_pct, low_spare_pct)
replica       lead of each tap over the weak cell's sense output   positive
write_driver  time to flip the cell after WWL, writing 0 and 1     positive (flipped)
write_driver  driven bitline level against the cell's pull-up      at most 100 mV
decoder       decode errors, highest unselected wordline           0, at most 0.1 V
ctrl          CLKD margin after the address lines settle, RD       positive
              setup, highest unselected wordline                   at most 0.1 V
============  ===================================================  ================
