Datasheet data: pin capacitance, hold and write margins
=======================================================

The datasheet of sram16x16 quotes the input capacitance of each pin, the nominal hold noise margin of
the bit cell and the spread of its write margin under mismatch. This page lists those figures, the run
that made each one and whether it comes from the schematic or from an extracted layout. You can
regenerate all of them with ``make datasheet-data``, which writes its run folders under
``build/datasheet/`` and rewrites ``doc/pin_capacitance.csv``, ``doc/butterfly.png`` and
``doc/write_margin.png``.

Figures
-------

============================  ========  =================  ========================================================
Figure                        Value     Condition          Source
============================  ========  =================  ========================================================
CLK input capacitance         7.55 fF   tt, 1.8 V, 27 C    extracted column and replica, ctrl and decoder schematic
EN input capacitance          7.96 fF   tt, 1.8 V, 27 C    as CLK
WE input capacitance          8.17 fF   tt, 1.8 V, 27 C    as CLK
MODE input capacitance        8.14 fF   tt, 1.8 V, 27 C    as CLK
A[3:0] input capacitance      5.50 fF   tt, 1.8 V, 27 C    as CLK, measured on A0
D[15:0] input capacitance     2.34 fF   tt, 1.8 V, 27 C    as CLK, measured on D0
Hold SNM, nominal cell        584.4 mV  tt, 1.35 V, 27 C   schematic, cell alone
Write margin, mean            343.8 mV  snfp, 1.35 V, 0 C  schematic, cell alone, 40 samples
Write margin, sigma           26.0 mV   snfp, 1.35 V, 0 C  schematic, cell alone, 40 samples
Write margin, mean - 4 sigma  239.8 mV  snfp, 1.35 V, 0 C  schematic, cell alone, 40 samples
============================  ========  =================  ========================================================

Each figure comes from one of these runs, as ``make datasheet-data`` issues them.

===============  ==============================================================================  ===========
Figures          Command                                                                         CPU
===============  ==============================================================================  ===========
Pin capacitance  ``signoff sim benches/unit/datasheet.toml pin_cap --corner tt --out                 552 s
                 build/datasheet/pin_cap``, then ``benches/datasheet/pin_cap.py`` on its run
                 folder
Hold SNM         ``signoff sim signoff/sram16x16.toml hold --corner tt --at vdd=1.35 --at            3 s
                 temp=27 --samples 0 --out build/datasheet/hold``
Write margin     ``signoff sim signoff/sram16x16.toml write --corner snfp --at vdd=1.35 --at         51 s
                 temp=0 --out build/datasheet/write``
===============  ==============================================================================  ===========

The CPU column is user and system time of the whole command on this machine, with ``-j 2``.

Pin capacitance
---------------

The table in ``doc/pin_capacitance.csv`` gives, for each input, the largest capacitance of all its
measured edges, and the edge that gave it. The testbench holds the whole macro netlist with the column
and the replica taken from their layout (capacitance only, from Magic) and ctrl and the decoder as
schematics with their estimated wire loads.

Each measured pin is driven by an ideal voltage source with a 100 ps ramp from rail to rail. The
charge that the source delivers is integrated from 0.25 ns before the edge's 50% point to 0.25 ns
before the next edge of any pin (at least 2 ns, and about 5 ns in this testbench), and the capacitance
is that charge divided by VDD. The pin must reach the other rail within 2% of VDD, a rising edge must
push charge into the pin and a falling edge must draw it back, or the script stops with an error. It
also stops when the last 0.5 ns of a window still carries more than 2% of the edge's charge, because
the pin has then not settled. The charge includes the Miller charge of the gates that the pin
switches, so it is the load that a driver sees on that edge.

In the idle state CLK, EN, WE, A[3:0] and D[15:0] are low, MODE is high (fast mode) and Q is open. A
clocked idle cycle that clears RD after power-up ends before the saved data starts. CLK is measured
twice, once in an idle cycle and once with EN and WE high, when the write clock gate passes CLK to WCLK
and word 0 is written. The enabled columns of the table hold that second case. For the EN and WE pins
themselves, the enabled case is an edge taken while the other of the two is high. EN rises twice in the
idle state, and its two edges gave 7.85 fF and 7.96 fF. The table takes the larger.

One bit stands for each bus. Every address bit drives its own copy of the same register in ctrl
(``ctrl_dff``), and every data bit drives the D input of its own copy of the same drawn column, with
no wire between the pin and the block in the top level. A[0] and D[0] therefore carry the same load
as the other bits of their buses.

Butterfly
---------

``doc/butterfly.png`` shows both transfer curves of the nominal bit cell (no mismatch) from the hold
testbench at tt, 1.35 V and 27 C. The largest square of each lobe is drawn, and the smaller one is the
static noise margin, 584.4 mV. The two lobes agree to within 0.1 mV. The square sides are computed by
``benches/margins.py``, the measurement that the hold row uses, and ``benches/datasheet/plots.py``
places the squares and checks that their sides agree with it.

Write margin
------------

``doc/write_margin.png`` is the histogram of the 40 write margins at the write row's own condition
(snfp, 1.35 V, 0 C), with the configuration's samples and seeds (sample N runs with seed N). The
margins span 268.1 to 389.0 mV. The plot marks the mean, one sigma either side of it, the mean less
four times sigma and the specification's limit of 140 mV on that figure. Sigma is the sample standard
deviation, as the write_margin_sigma row takes it.

Not covered
-----------

The pin capacitance is taken at tt, 1.8 V and 27 C only, in fast mode, and no other corner, supply or
temperature was run. Only A0 and D0 of the buses were simulated. The outputs Q[15:0] have no figure on
this page. The butterfly is the nominal cell at typical, not the worst corner or a mismatch sample, and
the hold row's own 40-sample figures are not plotted here.
