Replica read bitline
====================

The replica column times the sense-amplifier enable. It holds a bitline named
``rblr`` that matches a data read bitline: 16 bitcell8t instances on a met2
line of the same length, width and neighbours. The schematic holds no wire
capacitor, because the replica is drawn and extraction supplies its loads. Two
of the cells (k = 2) are replica cells. Their RWL is RWL_REP, and their write
port is tied (WWL to VDD, WBL to VSS, WBLB to VDD) so they store 0 and
discharge ``rblr`` on every read. The other 14 cells are dummies with RWL at
VSS. Each replica cell has its own keeper, identical to the keeper of the
sense stage (PMOS 0.42/1.0 um gated by the detector output), so the replica
bitline sees the same cell-to-keeper ratio as a data bitline. ``rblr`` is
precharged by the same PMOS (0.84/0.15 um) on PRE_B.

A detector inverter on ``rblr`` drives a four-stage delay chain (long-channel
inverters, 0.42/0.25 um). The fast tap is taken after two stages and the low
tap after four. A transmission-gate multiplexer selects the fast tap with
MODE = 1 and the low tap with MODE = 0, and two inverters buffer the result to
SAE_REQ. SAE_REQ rises after the selected tap and falls once precharge has
restored ``rblr`` above the detector threshold.

Ports
-----

============  =====  ====================================================
Port          Dir    Meaning
============  =====  ====================================================
RWL_REP       in     replica wordline, from the matched decoder driver
PRE_B         in     precharge, active low
MODE          in     1 selects the fast tap, 0 the low tap
SAE_REQ       out    request for the sense-amplifier enable, to ctrl
VDD, VSS      supply
============  =====  ====================================================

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
that threshold in about 0.75 of a weak cell's crossing time. One replica
cell would track a data cell most closely but carries a whole cell's
mismatch. Two cells halve the mismatch variance, and the delay chain supplies
the remaining time. The taps were placed after two and four stages so that
both rules hold with room at every corner. The fast tap leaves more than
180% of the crossing time to spare, which is far more than rule 1 needs,
because the lead that rule 2 asks for includes the sense inverter's own delay
after the trip and the setup time.

Results
-------

The figures come from the tb_replica testbench (schematic, with estimated
wire loads), run with ``signoff sim`` at each corner and condition below.
Delays are from the wordline's 50% point. The latch setup time is from the
tb_read_sense testbench (88 ps at ss 1.62 V -20 C, 53 ps at tt 1.8 V).

=================  ====  ======  ======  =====  =====  ======  ======
Corner             Trip  Weak    Weak    Fast   Low    Spare   Lead
                   (mV)  cross   SO      tap    tap    (%)     (ps)
                         (ps)    (ps)    (ps)   (ps)
=================  ====  ======  ======  =====  =====  ======  ======
ss 1.62 V -20 C    832   249     371     818    933    228     446
ss 1.62 V 85 C     923   234     353     750    867    221     397
snfp 1.62 V -20 C  933   196     301     623    719    218     322
snfp 1.62 V 85 C   1028  191     295     602    700    215     307
ss 1.35 V 0 C      722   509     753     1476   1683   231     930
ss 1.35 V 70 C     770   425     645     1232   1416   233     771
snfp 1.35 V 0 C    815   365     578     1030   1188   226     610
snfp 1.35 V 70 C   871   332     526     932    1080   225     554
=================  ====  ======  ======  =====  =====  ======  ======

Spare and lead are given for the tap of the mode at that supply (fast tap at
1.62 V, low tap at 1.35 V). Spare is the tap delay less the weak crossing time,
over the weak crossing time. Lead is the tap delay less the weak SO arrival.

These figures were taken with the provisional cell (RA = RPD = 0.84/0.15 um).
The cell picked from the front has RA 1.43/0.15 um and RPD 1.47/0.15 um, and
tb_replica was run again with it at ss, keeping the 112 mV shift (Pelgrom's
law gives about 21 mV of sigma at the new widths, so 28 mV is conservative).

=================  ======  ======  =====  =====  ======  ======
Corner             Weak    Weak    Fast   Low    Spare   Lead
                   cross   SO      tap    tap    (%)     (ps)
                   (ps)    (ps)    (ps)   (ps)
=================  ======  ======  =====  =====  ======  ======
ss 1.62 V -20 C    216     324     798    913    269     474
ss 1.62 V 85 C     197     302     726    843    269     424
ss 1.35 V 0 C      453     663     1447   1654   265     991
ss 1.35 V 70 C     367     555     1197   1381   276     826
=================  ======  ======  =====  =====  ======  ======

tb_read_sense, run again with the picked cell at ss 1.62 V -20 C and tt 1.8 V,
gives the same latch setup times (88 ps and 53 ps). The snfp rows were not run
again with the picked cell.

The figures are for nominal replica devices. Rule 2 under the replica's own
mismatch (mean less 4 sigma of the lead) is not covered by this testbench and
is held by the read_margin row of the critical path.

Access budget
-------------

At 1.62 V and 85 C (ss) the weak cell crosses the trip 234 ps after RWL
against 600 ps in the budget, and SAE_REQ rises 750 ps after RWL_REP against
the 1.0 ns that the budget allows for the crossing and the margin together.
SAE to Q through the latch is 225 ps at ss 1.62 V -20 C and 278 ps at
tt 1.35 V (tb_read_sense), against 0.5 ns and 1.1 ns. SAE to Q at 1.62 V and
85 C was not run. In low mode at 1.35 V and 70 C SAE_REQ rises 1.42 ns after
RWL_REP against 2.4 ns. The budget has no separate line for ctrl's delay from
SAE_REQ to SAE, which must fit in what is left (250 ps in fast mode, about
1 ns in low mode).

Tap window
----------

The replica_tap testbench of signoff/replica.toml times the replica alone.
PRE_B is released first, and RWL_REP rises 0.5 ns later. Both are driven by
sky130_fd_sc_hd__inv_2 gates from 100 ps edges through the 10.3 fF row wire
that the top level estimates. SAE_REQ drives the same 10.3 fF of wire along
the array into a sky130_fd_sc_hd__nand2_1, which stands for the SAE gate of
ctrl. The figure is SAE_REQ at 50% after RWL_REP at 50%. Rows fast_tap and
low_tap hold it inside the window below at every corner of the configuration,
at the mode's lowest supply and both ends of its temperature range.

The lower end follows timing rule 1. It is the weak cell's crossing time plus
15%, taken at the slowest of ss and snfp at each end of the temperature range.
tb_replica gives these crossing times with the picked cell (schematic, run
with ``signoff sim`` at ss and snfp):

=================  ======  =====  ======  =====
Crossing (ps)      ss      ss     snfp    snfp
                   cold    hot    cold    hot
=================  ======  =====  ======  =====
Fast, 1.62 V       220     200    168     159
Low, 1.35 V        462     374    309     276
=================  ======  =====  ======  =====

Cold is -20 C in fast mode and 0 C in low mode, hot is 85 C and 70 C.

The upper end is what the access budget leaves. The budget gives the replica
the weak cell's crossing and the margin before SAE (1.0 ns in fast mode,
2.4 ns in low mode). ctrl needs part of that to turn SAE_REQ into SAE. On the
critical path (schematic, access testbench at ss with SAE_REQ and SAE saved)
that takes 208 ps at 1.62 V and -20 C and 336 ps at 1.35 V and 0 C. The rest
is raised by the budget's 15% for extraction, because the row is judged on
the extracted replica.

=========  ===============================  ===============================
Row        Lower end (ps)                   Upper end (ps)
=========  ===============================  ===============================
fast_tap   253 (1.15 x 220)                 910 (1.15 x (1000 - 208))
low_tap    531 (1.15 x 462)                 2370 (1.15 x (2400 - 336))
=========  ===============================  ===============================

Note that the crossing times come from the schematic column with its
estimated wire loads. They must be taken again once the column's extracted
netlist is in the critical path.
