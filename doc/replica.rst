Replica read bitline
====================

The replica column times the sense-amplifier enable. It holds a bitline named
``rblr`` that matches a data read bitline: 16 bitcell8t instances on a met3
line of the same length and width, with the same shared RBL contacts. The schematic holds no wire
capacitor, because the replica is drawn and extraction supplies its loads. Two
of the cells (k = 2) are replica cells. Their RWL is RWL_REP, and their write
port is tied (WWL to VDD, WBL to VSS, WBLB to VDD) so they store 0 and
discharge ``rblr`` on every read. The other 14 cells are dummies with RWL at
VSS and the same tied write port. The two replica cells share one keeper of
twice the sense stage's width (PMOS 0.84/1.0 um gated by the detector output,
against the sense stage's 0.42/1.0 um), so the replica bitline sees the same
cell-to-keeper ratio as a data bitline. ``rblr`` is precharged by the same PMOS
(0.55/0.15 um) on PRE_B.

A detector inverter on ``rblr``, drawn and sized like the sense stage's skewed
inverter, raises ``det`` when the bitline passes the sense trip. The fast tap
is ``det`` itself. The low tap (TAPLOW) follows two minimum-length inverters.
A transmission-gate multiplexer selects the fast tap with MODE = 1 and the low
tap with MODE = 0, and two inverters buffer the result to SAE_REQ. SAE_REQ
rises after the selected tap and falls once precharge has restored ``rblr``
above the detector threshold.

Ports
-----

============  ======  ===================================================
Port          Dir     Meaning
============  ======  ===================================================
RWL_REP       in      replica wordline, from the matched decoder driver
PRE_B         in      precharge, active low
MODE          in      1 selects the fast tap, 0 the low tap
SAE_REQ       out     request for the sense-amplifier enable, to ctrl
VDD, VSS      supply
============  ======  ===================================================

Timing rules
------------

The replica must meet two rules in each mode at ss and snfp, at both ends of
the mode's temperature range (fast mode 1.62 V at -20 and 85 C, low mode
1.35 V at 0 and 70 C).

1. SAE falls only after a data cell 4 sigma weak in read current has taken its
   RBL past the sense trip, with at least 15% of that crossing time to spare.
   Times are taken from each wordline's 50% point.
2. SAE's fall is timed from the arrival of the sense output (SO at 50%) at the
   latch input. The mean less 4 sigma of that lead must be at least the
   latch's simulated setup time at the same corner, so the latch never closes
   on the old level.

SAE falls a few gate delays after SAE_REQ rises (ctrl raises SAE, clears RD,
and SAE falls). The figures below take SAE_REQ's rise as the end of the
window, which leaves the delay in ctrl as extra margin.

The weak cell
-------------

The 4-sigma-weak cell is modelled as a read stack whose RA and RPD thresholds
are each raised by 4 sigma. A 40-sample mismatch run of one nfet_01v8 of the
read devices' size (0.84/0.15 um, threshold at 0.1 uA x W/L and 50 mV drain
bias, ss at -20 C) gives a threshold sigma of 28 mV, an AVT of 9.9 mV um. Note
that the same run on a 0.5/0.15 um device gives 51.7 mV (14.2 mV um), so narrow
devices are worse than Pelgrom's law predicts, and the sigma must be measured
again at the new size if the cell's read devices change. The shift used is
4 x 28 mV = 112 mV on each device. The same run gives a read-current sigma of
5.7 uA on 166 uA for the whole stack (3.5%), so a 4-sigma spread in current is
about 14%. Shifting both devices by 4 sigma at once removes about 20% of the
current, which is the more conservative of the two estimates.

In the testbench the shift is applied at the terminals of an ordinary
bitcell8t: its RWL is fed through a 112 mV source and its storage supply sits
112 mV below VDD, which lowers the RPD gate (QB) by the same amount. The cell's
bitline load is then exactly that of an array cell.

Derivation of k, threshold and taps
-----------------------------------

The detector is the sense stage's own skewed inverter (PMOS 0.84/0.15 um over
two 0.42/0.15 um NMOS in series; 1.5/0.15 um before the sense stage was redrawn). Its threshold is the sense trip, about
0.51 VDD at ss and 0.58 to 0.6 VDD at snfp, so it moves with the sense trip
over process, supply and temperature. With k = 2 the replica bitline reaches
that threshold in less time than a weak cell takes to cross it. One replica
cell would track a data cell most closely but carries a whole cell's
mismatch. Two cells halve the mismatch variance, and the multiplexer, the
buffer and ctrl's SAE gate supply the remaining time in fast mode.

The first schematic placed the taps after two and four long-channel stages.
Once the replica was drawn, the wiring of the chain slowed it by about two
times and the fast tap missed the access budget, so the fast tap now comes
straight from the detector and the low tap after two minimum-length
inverters. The design failure note "Replica tap too slow once drawn" gives
the figures. The schematic still keeps more than the 15% that rule 1 asks for
(table below). In fast mode the margin that rule 2 asks for lies in ctrl,
because SAE rises about 0.2 ns after SAE_REQ and falls only after its pulse
(about 0.5 ns). The read_margin rows, on the read path level, hold rule 2
under mismatch.

Results
-------

The figures come from the tb_replica testbench with the picked cell
(RA 1.43/0.15 um, RPD 1.47/0.15 um) at ss and snfp. The drawn rows hold the
extracted replica and data bitlines loaded by 17 fF, the extracted wire
capacitance of a drawn data bitline with its neighbour (see Drawn replica).
They were printed by ``signoff sim benches/unit/replica.toml tb_replica``,
whose rows fast_spare and low_spare hold rule 1 (at least 15%). The schematic
rows hold the replica's schematic (no wire capacitor) and data bitlines loaded
by the first 3.07 fF estimate, from the same command with ``--schematic --at
crbl=3.07f``.
Delays are from the wordline's 50% point. Spare and lead are given for the tap
of the mode at that supply (fast tap at 1.62 V, low tap at 1.35 V). Spare is
the tap delay less the weak crossing time, over the weak crossing time. Lead is
the tap delay less the weak SO arrival.

==================  =========  ======  ======  =====  =====  ======  =====
Corner              Netlist    Weak    Weak    Fast   Low    Spare   Lead
                               cross   SO      tap    tap    (%)     (ps)
                               (ps)    (ps)    (ps)   (ps)
==================  =========  ======  ======  =====  =====  ======  =====
ss 1.62 V -20 C     schematic  216     319     379    495    75      60
ss 1.62 V 85 C      schematic  197     297     360    469    83      63
snfp 1.62 V -20 C   schematic  165     252     302    392    83      50
snfp 1.62 V 85 C    schematic  157     244     304    392    94      60
ss 1.35 V 0 C       schematic  453     655     665    864    91      209
ss 1.35 V 70 C      schematic  367     548     576    748    104     200
snfp 1.35 V 0 C     schematic  304     471     488    634    108     163
snfp 1.35 V 70 C    schematic  272     426     460    595    119     169
ss 1.62 V -20 C     drawn      275     400     617    824    124     217
ss 1.62 V 85 C      drawn      256     376     567    756    122     192
snfp 1.62 V -20 C   drawn      212     316     482    641    128     166
snfp 1.62 V 85 C    drawn      204     306     472    624    131     166
ss 1.35 V 0 C       drawn      555     808     1124   1485   167     677
ss 1.35 V 70 C      drawn      463     686     939    1246   169     559
snfp 1.35 V 0 C     drawn      382     592     796    1060   177     467
snfp 1.35 V 70 C    drawn      346     535     731    971    180     436
==================  =========  ======  ======  =====  =====  ======  =====

The latch setup time is 88 ps at ss 1.62 V -20 C and 53 ps at tt 1.8 V
(tb_read_sense). In fast mode on the schematic the lead up to SAE_REQ alone
(50 to 63 ps) is shorter than the setup time, and the rule is met only
through ctrl's SAE pulse. The figures are for nominal replica devices. Rule 2
under the replica's own mismatch is held by the read_margin rows on the read
path level, not by this testbench.

Tap window
----------

The replica_tap testbench of signoff/replica.toml times the replica alone.
PRE_B is released first, and RWL_REP rises 0.5 ns later. Both are driven by
sky130_fd_sc_hd__inv_2 gates from 100 ps edges through the 10.3 fF row wire
that the top level estimates. SAE_REQ drives the same 10.3 fF of wire along
the array into a sky130_fd_sc_hd__nand2_1, which stands for the SAE gate of
ctrl. The figure is SAE_REQ at 50% after RWL_REP at 50%. Rows fast_tap and
low_tap hold it inside the window below at every corner of the configuration
(tt, ss, ff and snfp), at the mode's lowest supply and both ends of its
temperature range.

The lower end follows timing rule 1. It is the weak cell's crossing time plus
15%, taken from the slowest of ss and snfp in the drawn rows of the table
above (275 ps in fast mode, 555 ps in low mode). The schematic rows give
lower crossing times (216 ps and 453 ps), so the drawn ones set the window.

The upper end is what the access budget leaves. The budget gives the replica
the weak cell's crossing and the margin before SAE (1.0 ns in fast mode,
2.4 ns in low mode). ctrl needs part of that to turn SAE_REQ into SAE. On the
critical path (schematic, a copy of the access testbench that also saves
SAE_REQ and SAE, run at ss and not kept in the project) that takes 208 ps at 1.62 V and -20 C and 336 ps at 1.35 V and 0 C. The rest
is raised by the budget's 15% for extraction, because the row is judged on
the extracted replica.

=========  ===============================  ===============================
Row        Lower end (ps)                   Upper end (ps)
=========  ===============================  ===============================
fast_tap   316 (1.15 x 275)                 910 (1.15 x (1000 - 208))
low_tap    638 (1.15 x 555)                 2370 (1.15 x (2400 - 336))
=========  ===============================  ===============================

Note that the drawn crossing times take the data bitline's extracted wire
capacitance as one lumped load on the schematic column. They must be taken
again once the column's extracted netlist is in the critical path.

On the schematic, which has no wire load, the replica is faster than the
window allows at ff (269 ps fast, 494 ps low). The rows are judged on the
extracted netlist, and the macro's benches must use it too.

Rule 1 also holds away from the rows' supplies. With the drawn loads at ss,
snfp and ff, -20 and 85 C, the fast tap leaves 132 to 144% of the crossing
time to spare at 1.98 V and 112 to 121% at 1.45 V, and the low tap 203 to 223%
and 177 to 193% (``signoff sim benches/unit/replica.toml tb_replica --corner
ss,snfp,ff --at vdd=1.98 --at temp=-20,85``, and the same at 1.45 V). So
low-voltage mode at a fast-mode supply only costs time.

Access budget
-------------

On the extracted replica at ss 1.62 V the fast tap is 651 ps (-20 C) and
597 ps (85 C). With ctrl's 208 ps, SAE rises about 0.86 ns after RWL_REP,
against the 1.15 ns that the budget allows for the crossing and the margin
after extraction. In low mode at ss 1.35 V 0 C the low tap is 1561 ps, and
SAE rises about 1.90 ns after RWL_REP against 2.76 ns. SAE to Q through the
latch is 225 ps at ss 1.62 V -20 C and 278 ps at tt 1.35 V (tb_read_sense),
against 0.5 ns and 1.1 ns. SAE to Q at 1.62 V and 85 C was not run.

The macro's testbenches now simulate the extracted replica and column. In the
clean-clone CI of commit d19a10c the access rows read 2.66 ns at ss 1.62 V -20 C in
fast mode and 4.68 ns at ss 1.35 V 0 C in low mode, and read_margin's goals are
981.1 ps (fast) and 1,464.9 ps (low) against at least 0 (``signoff run
signoff/sram16x16.toml``, extracted column and replica).

Drawn replica
-------------

``python3 layout/draw.py`` (``make layout``) writes build/gds/replica.gds with
layout/replica.py, and ``python3 layout/plot_replica.py`` draws the figure
below. With the picked cell the replica is 4.980 by 65.890 um (328.132 um2, from the layout record
``doc/layout_figures.csv``). It is as wide as the column's pitch, plus the neighbour line described below.

.. image:: replica.png

The array is placed by the column's own function, so it is stacked exactly as
in the column: 16 bitcell8t rows, mirrored in pairs so that they share rails.
The replica cells are rows 1 and 2, next to the periphery, so each has a dummy
on either side and RWL_REP comes down a short way. Every WWL is tied to the VDD
strap and every dummy RWL to the VSS strap by a via on the strap. RWL_REP comes
down from rows 1 and 2 in met2 on a free lane between the VDD strap and WBLB,
so WBLB shields it from the replica bitline, and it reaches the bottom edge of
the block. A tie row of 0.8 um above the array
joins WBL to the VSS strap and WBLB to the VDD strap in met2.

The periphery is folded into four slices of the cell's width in the column's
gate-matrix style. Each slice has one NMOS and one PMOS row, vertical poly and
a met1 track for each net in the channel. From the array down:

======  ==============================================  ==========================
Slice   Devices                                         Tracks, from the NMOS row
======  ==============================================  ==========================
0       precharge, keeper, detector                     det PRE_B rblr
1       low-tap chain (two inverters), upside down      det d1 TAPLOW
2       multiplexer and MODE inverter                   MODE MODEB det SEL TAPLOW
3       output buffer, upside down                      SEL SELB SAE_REQ
======  ==============================================  ==========================

Slice 0 is read_sense 0 of the column with the detector in the place of the
sense inverter: XPRE, XKEEP, XDETP, XDETN1 and XDETN2 sit exactly where
XPRE, XKEEP, XSP, XSN1 and XSN2 sit, on the same tracks, and the keeper is
twice as wide in the same place. det leaves
slice 0 on its bottom track and lands on the top track of the upside-down
slice 1, exactly as SO lands in read_sense 1. In the multiplexer the PMOS
strip sits one gate to the left of the NMOS strip, so the two gates of a pass
gate never share an x, and the MODE inverter sits beside it, so MODEB stays in
that slice. Facing slices share their taps as in the column.
Nets that join slices run on met2 risers:

========  ==========================================
Net       Riser
========  ==========================================
rblr      the met3 bitline, down to slice 0
det       RBL's x, from slice 0 to slice 2
TAPLOW    free lane 3
SEL       free lane 2
MODE      free lane 0, a landing for its label only
RWL_REP   free lane 1, array to bottom edge
========  ==========================================

The replica bitline runs on met3 like a data bitline and drops the same
distance below the array, to the same track of the same slice. The Magic
extraction (capacitance only) of this drawing (``signoff extract
signoff/replica.toml replica``) of the drawing with the picked cell (point 5)
gives 8.50 fF on ``rblr``, against 8.33 fF on RBL in the column. The difference
is the double-width keeper's junction. The replica also draws the next column's
WBL beside its bitline (tied to VSS across the tie row), as a data bitline has
in the macro; it lies about 1.5 um from the met3 bitline, in another layer.

Every cell taps the substrate and its n-well, and every slice has a substrate
tap along its VSS rail and an n-well tap along its VDD rail. Every port is
labelled on metal in the top cell: RWL_REP, MODE, VDD and VSS on met2, PRE_B
and SAE_REQ on met1.

Checks
------

On the drawing before slices 0 and 1 were redrawn, ``signoff run
signoff/replica.toml -j 2`` signed the replica off (SIGNOFF PASS): zero DRC
errors in KLayout and Magic, an LVS match in netgen, and both rows met on the
extracted netlist (C only) at every corner. The tap table and the mismatch
figures below come from that drawing. On the present one, the clean-clone CI of commit 175bb48
ran the whole of ``signoff run signoff/replica.toml`` and it ended with
SIGNOFF PASS: 94.0 fF of extracted wire, and on the extracted netlist fast_tap
796 ps at ss 1.62 V -20 C and low_tap 809 ps at ff 1.35 V 70 C, each its
figure nearest a limit. The
implants' enclosure of diffusion and tap
(the kit's nsd.5a and psd.5a), which neither rule deck of ``signoff`` checks
here, is checked by ``tests/test_implant_enclosure.py``. The redraw took det's wire from 7.10 to
3.96 fF and rblr's from 10.40 to 8.71 fF, so the taps below will move, and
they have not been simulated again. Note that the configuration includes no
locked limits file, so its rows are the project's own. The whole run takes about 32 s of wall time and 64 s of
CPU time here, with one thread a run. The extracted tap delays (ps) are:

==================  =====  =====  =====  =====
Condition           tt     ss     ff     snfp
==================  =====  =====  =====  =====
Fast, 1.62 V -20 C  523    651    431    508
Fast, 1.62 V 85 C   489    597    412    497
Low, 1.35 V 0 C     1159   1561   890    1110
Low, 1.35 V 70 C    1005   1306   798    1016
==================  =====  =====  =====  =====

The same rows on the schematic (``signoff sim signoff/replica.toml
replica_tap --schematic``) range from 269 to 413 ps in fast mode and from 494
to 940 ps in low mode.

Under mismatch the taps move little. A copy of signoff/replica.toml whose rows
take 20 samples with fixed seeds at ss (not kept in the project) gives a sigma
of 10.6 ps on the fast tap at 1.62 V -20 C and 25.3 ps on the low tap at
1.35 V 0 C, both on the extracted netlist. That is about 1.6% of the tap, so
four sigma stays far inside the window. The read_margin row, with mismatch
on the data cell as well, is still to be built.
