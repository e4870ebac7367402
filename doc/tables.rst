Device and delay tables
=======================

The periphery of sram16x16 (decoder, control, write driver, sense stage) is sized from two kinds of
tables that ``python3 -m tables`` writes into ``build/tables/``. Every figure below comes from that
command's run of the kit's SPICE models in plain ngspice (model level, no wire loads and no
extraction). It takes about two minutes with two ngspice runs at a time.

Device tables
-------------

Each sweep holds a 1 um wide ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` at L = 0.15,
0.18, 0.25, 0.35 and 0.5 um, with VDS = VDD/2 and VGS swept from 0 to VDD in 10 mV steps, at tt and
27 C for VDD = 1.8 V and 1.35 V. gm/ID is the slope of ln ID, and fT is gm / (2 pi Cgg) with the
model's own gate capacitance (no wiring). The files are ``devices_tt.csv`` and
``devices_tt_1v35.csv``.

=======  =======  ===============  ===============  ===============  ===============
Device   L (um)   ID/W at 1.8 V    peak fT, 1.8 V   ID/W at 1.35 V   peak fT, 1.35 V
=======  =======  ===============  ===============  ===============  ===============
nfet     0.15     426 uA/um        89 GHz           202 uA/um        84 GHz
nfet     0.50     205 uA/um        13 GHz           93 uA/um         11 GHz
pfet     0.15     143 uA/um        27 GHz           61 uA/um         23 GHz
pfet     0.50     44 uA/um         4.5 GHz          12 uA/um         2.7 GHz
=======  =======  ===============  ===============  ===============  ===============

ID/W is taken at VGS = VDD. The pfet carries about a third of the nfet current at L = 0.15 um, so
the periphery's usual pfet of twice the nfet width gives a rising edge somewhat slower than the
falling one.

Delay tables
------------

The test gates are in ``tables/gates.spice``: an inverter (nfet 0.42 um, pfet 0.84 um), a NAND2
(nfets 0.84 um, pfets 0.84 um) and a NAND3 (nfets 1.26 um, pfets 0.84 um), all at L = 0.15 um. Each
gate is driven by a test inverter that also drives three copies of the gate, and drives four copies
of itself (FO4). The figure is the mean of the output-fall and output-rise delays at 50% of VDD,
taken at the slowest input of the gate. ``gate_delays.csv`` holds every input and both edges.

==========  ======  ======  ======  =========  ==========  ==========
Point       Model   VDD     Temp    FO4 inv    FO4 NAND2   FO4 NAND3
==========  ======  ======  ======  =========  ==========  ==========
tt          tt      1.80 V  27 C    74 ps      97 ps       130 ps
ss          ss      1.62 V  -20 C   110 ps     145 ps      193 ps
ff          ff      1.98 V  85 C    56 ps      75 ps       99 ps
snfp        fs      1.62 V  -20 C   91 ps      116 ps      151 ps
fnsp        sf      1.98 V  85 C    65 ps      87 ps       116 ps
tt_1v35     tt      1.35 V  27 C    128 ps     174 ps      230 ps
tt_1v45     tt      1.45 V  27 C    109 ps     146 ps      193 ps
ss_1v35     ss      1.35 V  0 C     177 ps     233 ps      309 ps
snfp_1v35   fs      1.35 V  0 C     142 ps     180 ps      231 ps
ff_1v45     ff      1.45 V  70 C    86 ps      118 ps      156 ps
fnsp_1v45   sf      1.45 V  70 C    103 ps     146 ps      197 ps
==========  ======  ======  ======  =========  ==========  ==========

The first five rows are the corners of the specification's limits (snfp uses the kit's section
fs and fnsp its section sf). The last six are the low-voltage mode's supply ends at the
temperatures of its rows. Note that the slowest gate point is ss at 1.35 V, about 2.4 times the
typical FO4.

Running the tables
------------------

Run ``python3 -m tables`` from the project's root with ``PDK_ROOT`` set and ngspice on the path.
The command prints its progress, writes the CSV files and ``summary.txt`` (the two tables above in
text), and keeps each ngspice deck and log under ``build/tables/runs/``. It exits with an error, and
writes no new table, when ngspice fails, reports an error, or leaves an output file that cannot be read.
``tests/test_tables.py`` holds the known-answer tests of its measurements.
