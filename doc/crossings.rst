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

Results
-------

Every case ran and every judged figure met its bound (180 figures, none missed). The table below is the
output of ``make crossings JOBS=3`` with the picked cell (point 20 of the front), ctrl with its write
clock gate, and the replica with its fast tap at the detector (schematic). "fast mode only" marks a
figure of the fast tap below 1.62 V, where MODE = 1 is outside the specification, so it is printed and
not judged. At 1.35 V the fast tap's lead over the weak cell's sense output goes negative (-15 ps at
ss_cold_low), which is why the low mode takes the later tap.

=============  ============  ===================  =========  ==============  ======
Case           Block         Figure               Value      Bound           Status
=============  ============  ===================  =========  ==============  ======
snfp           read_sense    fire_margin_mv       671.6      >= 150          met
snfp           read_sense    long_hold_margin_mv  661.9      >= 150          met
snfp           read_sense    rwl_to_trip_ps       143.2
snfp           read_sense    sae_to_q0_ps         179.8
snfp           read_sense    latch_setup_ps       55.87
snfp           replica       fast_spare_pct       72.18      >= 15           met
snfp           replica       low_spare_pct        123.2      >= 15           met
snfp           replica       fast_lead_ps         36.91      >= 0            met
snfp           replica       low_lead_ps          126.6      >= 0            met
snfp           write_driver  write0_ps            154.2      >= 0            met
snfp           write_driver  write1_ps            173.4      >= 0            met
snfp           write_driver  wbl_low_mv           3.738      <= 100          met
snfp           write_driver  wblb_low_mv          5.878      <= 100          met
snfp           decoder       decode_errors        0          <= 0            met
snfp           decoder       unselected_wl_max_v  0.0005609  <= 0.1          met
snfp           decoder       t_rd_rwl_ns          0.1903
snfp           ctrl          clkd_margin_ns       0.2783     >= 0            met
snfp           ctrl          rd_setup_ns          0.1535     >= 0            met
snfp           ctrl          unselected_wl_max_v  0.001239   <= 0.1          met
snfp           ctrl          sae_width_ns         0.7121
fnsp           read_sense    fire_margin_mv       926.6      >= 150          met
fnsp           read_sense    long_hold_margin_mv  912.4      >= 150          met
fnsp           read_sense    rwl_to_trip_ps       87.13
fnsp           read_sense    sae_to_q0_ps         111
fnsp           read_sense    latch_setup_ps       46.26
fnsp           replica       fast_spare_pct       96.44      >= 15           met
fnsp           replica       low_spare_pct        151.7      >= 15           met
fnsp           replica       fast_lead_ps         51.59      >= 0            met
fnsp           replica       low_lead_ps          108.9      >= 0            met
fnsp           write_driver  write0_ps            72.21      >= 0            met
fnsp           write_driver  write1_ps            90.93      >= 0            met
fnsp           write_driver  wbl_low_mv           0.7545     <= 100          met
fnsp           write_driver  wblb_low_mv          0.5127     <= 100          met
fnsp           decoder       decode_errors        0          <= 0            met
fnsp           decoder       unselected_wl_max_v  0.0007257  <= 0.1          met
fnsp           decoder       t_rd_rwl_ns          0.1308
fnsp           ctrl          clkd_margin_ns       0.2107     >= 0            met
fnsp           ctrl          rd_setup_ns          0.1518     >= 0            met
fnsp           ctrl          unselected_wl_max_v  0.001919   <= 0.1          met
fnsp           ctrl          sae_width_ns         0.5328
ss_cold_fast   read_sense    fire_margin_mv       769.5      >= 150          met
ss_cold_fast   read_sense    long_hold_margin_mv  760        >= 150          met
ss_cold_fast   read_sense    rwl_to_trip_ps       184.5
ss_cold_fast   read_sense    sae_to_q0_ps         214.3
ss_cold_fast   read_sense    latch_setup_ps       81.92
ss_cold_fast   replica       fast_spare_pct       66.51      >= 15           met
ss_cold_fast   replica       low_spare_pct        117.9      >= 15           met
ss_cold_fast   replica       fast_lead_ps         45.49      >= 0            met
ss_cold_fast   replica       low_lead_ps          162        >= 0            met
ss_cold_fast   write_driver  write0_ps            176        >= 0            met
ss_cold_fast   write_driver  write1_ps            201.3      >= 0            met
ss_cold_fast   write_driver  wbl_low_mv           48.63      <= 100          met
ss_cold_fast   write_driver  wblb_low_mv          58.09      <= 100          met
ss_cold_fast   decoder       decode_errors        0          <= 0            met
ss_cold_fast   decoder       unselected_wl_max_v  0.0004531  <= 0.1          met
ss_cold_fast   decoder       t_rd_rwl_ns          0.2386
ss_cold_fast   ctrl          clkd_margin_ns       0.3953     >= 0            met
ss_cold_fast   ctrl          rd_setup_ns          0.2142     >= 0            met
ss_cold_fast   ctrl          unselected_wl_max_v  0.001334   <= 0.1          met
ss_cold_fast   ctrl          sae_width_ns         0.8564
ss_cold_low    read_sense    fire_margin_mv       611.1      >= 150          met
ss_cold_low    read_sense    long_hold_margin_mv  597.7      >= 150          met
ss_cold_low    read_sense    rwl_to_trip_ps       362.3
ss_cold_low    read_sense    sae_to_q0_ps         383.7
ss_cold_low    read_sense    latch_setup_ps       119.2
ss_cold_low    replica       fast_spare_pct       41         fast mode only
ss_cold_low    replica       low_spare_pct        83.43      >= 15           met
ss_cold_low    replica       fast_lead_ps         -15.47     fast mode only
ss_cold_low    replica       low_lead_ps          183.1      >= 0            met
ss_cold_low    write_driver  write0_ps            384.5      >= 0            met
ss_cold_low    write_driver  write1_ps            424.4      >= 0            met
ss_cold_low    write_driver  wbl_low_mv           33.49      <= 100          met
ss_cold_low    write_driver  wblb_low_mv          40.05      <= 100          met
ss_cold_low    decoder       decode_errors        0          <= 0            met
ss_cold_low    decoder       unselected_wl_max_v  0.0002965  <= 0.1          met
ss_cold_low    decoder       t_rd_rwl_ns          0.4551
ss_cold_low    ctrl          clkd_margin_ns       0.7347     >= 0            met
ss_cold_low    ctrl          rd_setup_ns          0.3511     >= 0            met
ss_cold_low    ctrl          unselected_wl_max_v  0.0005478  <= 0.1          met
ss_cold_low    ctrl          sae_width_ns         1.482
snfp_cold_low  read_sense    fire_margin_mv       520        >= 150          met
snfp_cold_low  read_sense    long_hold_margin_mv  509.9      >= 150          met
snfp_cold_low  read_sense    rwl_to_trip_ps       246.2
snfp_cold_low  read_sense    sae_to_q0_ps         297.4
snfp_cold_low  read_sense    latch_setup_ps       93.8
snfp_cold_low  replica       fast_spare_pct       51.17      fast mode only
snfp_cold_low  replica       low_spare_pct        96.23      >= 15           met
snfp_cold_low  replica       fast_lead_ps         -10.35     fast mode only
snfp_cold_low  replica       low_lead_ps          135.3      >= 0            met
snfp_cold_low  write_driver  write0_ps            287.6      >= 0            met
snfp_cold_low  write_driver  write1_ps            315.1      >= 0            met
snfp_cold_low  write_driver  wbl_low_mv           47.47      <= 100          met
snfp_cold_low  write_driver  wblb_low_mv          53.59      <= 100          met
snfp_cold_low  decoder       decode_errors        0          <= 0            met
snfp_cold_low  decoder       unselected_wl_max_v  0.0003884  <= 0.1          met
snfp_cold_low  decoder       t_rd_rwl_ns          0.3231
snfp_cold_low  ctrl          clkd_margin_ns       0.4487     >= 0            met
snfp_cold_low  ctrl          rd_setup_ns          0.2125     >= 0            met
snfp_cold_low  ctrl          unselected_wl_max_v  0.0008196  <= 0.1          met
snfp_cold_low  ctrl          sae_width_ns         1.146
ff_hot_low     read_sense    fire_margin_mv       557.6      >= 150          met
ff_hot_low     read_sense    long_hold_margin_mv  546.7      >= 150          met
ff_hot_low     read_sense    rwl_to_trip_ps       177.3
ff_hot_low     read_sense    sae_to_q0_ps         196.5
ff_hot_low     read_sense    latch_setup_ps       67.32
ff_hot_low     replica       fast_spare_pct       58.36      fast mode only
ff_hot_low     replica       low_spare_pct        98.96      >= 15           met
ff_hot_low     replica       fast_lead_ps         36.13      fast mode only
ff_hot_low     replica       low_lead_ps          129        >= 0            met
ff_hot_low     write_driver  write0_ps            193.7      >= 0            met
ff_hot_low     write_driver  write1_ps            217.4      >= 0            met
ff_hot_low     write_driver  wbl_low_mv           54.88      <= 100          met
ff_hot_low     write_driver  wblb_low_mv          63.24      <= 100          met
ff_hot_low     decoder       decode_errors        0          <= 0            met
ff_hot_low     decoder       unselected_wl_max_v  0.0004555  <= 0.1          met
ff_hot_low     decoder       t_rd_rwl_ns          0.2495
ff_hot_low     ctrl          clkd_margin_ns       0.357      >= 0            met
ff_hot_low     ctrl          rd_setup_ns          0.1966     >= 0            met
ff_hot_low     ctrl          unselected_wl_max_v  0.0007341  <= 0.1          met
ff_hot_low     ctrl          sae_width_ns         0.9357
fnsp_hot_low   read_sense    fire_margin_mv       672.4      >= 150          met
fnsp_hot_low   read_sense    long_hold_margin_mv  660.6      >= 150          met
fnsp_hot_low   read_sense    rwl_to_trip_ps       227.7
fnsp_hot_low   read_sense    sae_to_q0_ps         233.7
fnsp_hot_low   read_sense    latch_setup_ps       79.83
fnsp_hot_low   replica       fast_spare_pct       54.6       fast mode only
fnsp_hot_low   replica       low_spare_pct        95.94      >= 15           met
fnsp_hot_low   replica       fast_lead_ps         45.8       fast mode only
fnsp_hot_low   replica       low_lead_ps          167.8      >= 0            met
fnsp_hot_low   write_driver  write0_ps            204.8      >= 0            met
fnsp_hot_low   write_driver  write1_ps            239        >= 0            met
fnsp_hot_low   write_driver  wbl_low_mv           40.64      <= 100          met
fnsp_hot_low   write_driver  wblb_low_mv          49.5       <= 100          met
fnsp_hot_low   decoder       decode_errors        0          <= 0            met
fnsp_hot_low   decoder       unselected_wl_max_v  0.0003793  <= 0.1          met
fnsp_hot_low   decoder       t_rd_rwl_ns          0.3104
fnsp_hot_low   ctrl          clkd_margin_ns       0.47       >= 0            met
fnsp_hot_low   ctrl          rd_setup_ns          0.2273     >= 0            met
fnsp_hot_low   ctrl          unselected_wl_max_v  0.0005957  <= 0.1          met
fnsp_hot_low   ctrl          sae_width_ns         1.166
ss_wire_low    read_sense    fire_margin_mv       768.9      >= 150          met
ss_wire_low    read_sense    long_hold_margin_mv  759.1      >= 150          met
ss_wire_low    read_sense    rwl_to_trip_ps       174.8
ss_wire_low    read_sense    sae_to_q0_ps         198.3
ss_wire_low    read_sense    latch_setup_ps       71.84
ss_wire_low    replica       fast_spare_pct       70.8       >= 15           met
ss_wire_low    replica       low_spare_pct        125        >= 15           met
ss_wire_low    replica       fast_lead_ps         49.67      >= 0            met
ss_wire_low    replica       low_lead_ps          166.1      >= 0            met
ss_wire_low    write_driver  write0_ps            171.8      >= 0            met
ss_wire_low    write_driver  write1_ps            196.7      >= 0            met
ss_wire_low    write_driver  wbl_low_mv           49.41      <= 100          met
ss_wire_low    write_driver  wblb_low_mv          58.96      <= 100          met
ss_wire_low    decoder       decode_errors        0          <= 0            met
ss_wire_low    decoder       unselected_wl_max_v  0.0004703  <= 0.1          met
ss_wire_low    decoder       t_rd_rwl_ns          0.2335
ss_wire_low    ctrl          clkd_margin_ns       0.3656     >= 0            met
ss_wire_low    ctrl          rd_setup_ns          0.1837     >= 0            met
ss_wire_low    ctrl          unselected_wl_max_v  0.001287   <= 0.1          met
ss_wire_low    ctrl          sae_width_ns         0.8458
ff_wire_high   read_sense    fire_margin_mv       819.2      >= 150          met
ff_wire_high   read_sense    long_hold_margin_mv  804.9      >= 150          met
ff_wire_high   read_sense    rwl_to_trip_ps       81.01
ff_wire_high   read_sense    sae_to_q0_ps         108.4
ff_wire_high   read_sense    latch_setup_ps       52.55
ff_wire_high   replica       fast_spare_pct       92.67      >= 15           met
ff_wire_high   replica       low_spare_pct        141.8      >= 15           met
ff_wire_high   replica       fast_lead_ps         45.44      >= 0            met
ff_wire_high   replica       low_lead_ps          92.78      >= 0            met
ff_wire_high   write_driver  write0_ps            82.9       >= 0            met
ff_wire_high   write_driver  write1_ps            97.99      >= 0            met
ff_wire_high   write_driver  wbl_low_mv           0.4034     <= 100          met
ff_wire_high   write_driver  wblb_low_mv          0.3421     <= 100          met
ff_wire_high   decoder       decode_errors        0          <= 0            met
ff_wire_high   decoder       unselected_wl_max_v  0.0008736  <= 0.1          met
ff_wire_high   decoder       t_rd_rwl_ns          0.1218
ff_wire_high   ctrl          clkd_margin_ns       0.1805     >= 0            met
ff_wire_high   ctrl          rd_setup_ns          0.137      >= 0            met
ff_wire_high   ctrl          unselected_wl_max_v  0.003312   <= 0.1          met
ff_wire_high   ctrl          sae_width_ns         0.4761
=============  ============  ===================  =========  ==============  ======
