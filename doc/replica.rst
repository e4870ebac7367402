Replica read bitline
====================

The replica column times the sense-amplifier enable. It holds a bitline named
``rblr`` that matches a data read bitline: 16 bitcell8t instances on a met2
line of the same length, width and neighbours. The schematic holds no wire
capacitor, because the replica is drawn and extraction supplies its loads. Two
of the cells (k = 2) are replica cells. Their RWL is RWL_REP, and their write
port is tied (WWL to VDD, WBL to VSS, WBLB to VDD) so they store 0 and
discharge ``rblr`` on every read. The other 14 cells are dummies with RWL at
VSS and the same tied write port. Each replica cell has its own keeper,
identical to the keeper of the sense stage (PMOS 0.42/1.0 um gated by the
detector output), so the replica bitline sees the same cell-to-keeper ratio as
a data bitline. ``rblr`` is precharged by the same PMOS (0.84/0.15 um) on
PRE_B.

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

The detector is the sense stage's own skewed inverter (PMOS 1.5/0.15 um over
two 0.42/0.15 um NMOS in series). Its threshold is the sense trip, about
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
(about 0.5 ns). The read_margin row of the critical path holds rule 2 under
mismatch.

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
ss 1.62 V -20 C     drawn      275     400     578    793    110     179
ss 1.62 V 85 C      drawn      256     376     540    738    111     164
snfp 1.62 V -20 C   drawn      212     316     456    621    116     139
snfp 1.62 V 85 C    drawn      204     306     451    611    121     145
ss 1.35 V 0 C       drawn      555     808     1032   1401   152     593
ss 1.35 V 70 C      drawn      463     686     878    1195   158     508
snfp 1.35 V 0 C     drawn      382     592     746    1017   166     424
snfp 1.35 V 70 C    drawn      346     535     692    940    172     405
==================  =========  ======  ======  =====  =====  ======  =====

The latch setup time is 88 ps at ss 1.62 V -20 C and 53 ps at tt 1.8 V
(tb_read_sense). In fast mode on the schematic the lead up to SAE_REQ alone
(50 to 63 ps) is shorter than the setup time, and the rule is met only
through ctrl's SAE pulse. The figures are for nominal replica devices. Rule 2
under the replica's own mismatch is held by the read_margin row of the
critical path, not by this testbench.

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
snfp and ff, -20 and 85 C, the fast tap leaves 123 to 135% of the crossing
time to spare at 1.98 V and 97 to 110% at 1.45 V, and the low tap 199 to 219%
and 168 to 185% (``signoff sim benches/unit/replica.toml tb_replica --corner
ss,snfp,ff --at vdd=1.98 --at temp=-20,85``, and the same at 1.45 V). So
low-voltage mode at a fast-mode supply only costs time.

Access budget
-------------

On the extracted replica at ss 1.62 V the fast tap is 612 ps (-20 C) and
570 ps (85 C). With ctrl's 208 ps, SAE rises about 0.82 ns after RWL_REP,
against the 1.15 ns that the budget allows for the crossing and the margin
after extraction. In low mode at ss 1.35 V 0 C the low tap is 1482 ps, and
SAE rises about 1.82 ns after RWL_REP against 2.76 ns. SAE to Q through the
latch is 225 ps at ss 1.62 V -20 C and 278 ps at tt 1.35 V (tb_read_sense),
against 0.5 ns and 1.1 ns. SAE to Q at 1.62 V and 85 C was not run.

The critical path still holds the replica's schematic, which has no wire load
now, as has the column's. With it, ``signoff sim signoff/sram16x16.toml access
--corner ss`` gives 2.25 ns at 1.62 V -20 C in fast mode and 4.01 ns at
1.35 V 0 C in low mode. Those figures are faster than the drawn blocks will be.

Drawn replica
-------------

``python3 layout/draw.py`` (``make layout``) writes build/gds/replica.gds with
layout/replica.py, and ``python3 layout/plot_replica.py`` draws the figure
below. The replica is 13.93 um wide and 68.98 um tall (961.8 um2).

.. image:: replica.png

The periphery is drawn at the bottom in the column's gate-matrix style, with
one NMOS and one PMOS row, vertical poly and one met1 track for each net in
the channel between them. The array sits 0.2 um above it and is stacked
exactly as in the column: 16 bitcell8t rows, mirrored in pairs so that they
share rails, with the column's own tap row below rows 0, 4, 8 and 12 and
above row 15. The replica cells are rows 7 and 8, so each has a dummy on
either side. A wordline strip of 0.8 um on the left carries RWL_REP in met2
from those two rows down to its track. Every WWL is tied to the VDD strap and
every dummy RWL to the VSS strap by a via on the strap, and a tie row of
0.6 um above the array joins WBL to the VSS strap and WBLB to the VDD strap
in met2.

The detector is drawn like the sense inverter of read_sense: the NMOS stack
runs VSS, XDETN2, XDETN1, ``det`` from left to right, the PMOS is VDD, XDETP,
``det``, and the precharge and keeper strip keeps read_sense's order with the
second keeper added. The two halves of the multiplexer take separate columns,
because their NMOS and PMOS gates take opposite phases of MODE and no track
order could serve both at one place.

=====  ========  ==================================================
Track  Net       Terminals
=====  ========  ==================================================
0      MODE      pass-gate gates, MODE inverter input, port
1      TAPLOW    chain output, low-tap pass gates
2      d1        chain middle
3      SAE_REQ   buffer output, port
4      MODEB     MODE inverter output, pass-gate gates
5      SEL       multiplexer output, buffer input
6      RWL_REP   from the wordline strip, port
7      SELB      buffer middle
8      rblr      bitline drop, precharge, keepers, detector gates
9      PRE_B     precharge gate, port
10     det       detector output, keeper gates, chain input, fast tap
=====  ========  ==================================================

The replica bitline is the cell's RBL line in met2 from the top tap row down
to track 8, 62.6 um in all, against 62.3 um for a data bitline from the top
tap row to its sense stage. The drawn data bitline has 14.03 fF of extracted
wire capacitance in the column alone (``signoff extract signoff/column.toml
column``). The replica bitline without its right-hand neighbour gave 13.79 fF.
In the macro a data bitline also has the next column's WBL beside it, 0.3 um
away, so the replica draws that line too (tied to VSS), which brings
``rblr`` to 16.91 fF. The drawn rows of the results table take 17 fF for a
data bitline in the array.

Substrate taps run along the bottom of the periphery and in every tap row of
the array, at most four cell rows (14.2 um) apart, inside the kit's 15 um
latch-up distance. The n-wells are tapped in every bitcell and along the top
of the periphery. Every port is labelled on metal in the top cell, RWL_REP on
met2 and the others on met1.

Checks
------

``signoff run signoff/replica.toml -j 2`` signs the replica off
(SIGNOFF PASS): zero DRC errors in KLayout and Magic, an LVS match in netgen,
and both rows met on the extracted netlist (C only) at every corner. Note that
the configuration includes no locked limits file, so its rows are the
project's own. The whole run takes about 37 s of wall time and 73 s of CPU
time here, with one thread a run. The extracted tap delays (ps) are:

==================  =====  =====  =====  =====
Condition           tt     ss     ff     snfp
==================  =====  =====  =====  =====
Fast, 1.62 V -20 C  494    612    408    482
Fast, 1.62 V 85 C   468    570    394    476
Low, 1.35 V 0 C     1104   1482   850    1069
Low, 1.35 V 70 C    969    1258   769    987
==================  =====  =====  =====  =====

The same rows on the schematic (``signoff sim signoff/replica.toml
replica_tap --schematic``) range from 269 to 413 ps in fast mode and from 494
to 940 ps in low mode.
