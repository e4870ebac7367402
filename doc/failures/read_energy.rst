Read energy over the specification's limit
==========================================

The read energy is taken over the read of the all-zeros word right after a read of the all-ones word, at
tt, 1.8 V and 27 C (energy testbench, whole macro, schematic). The first complete macro took 4.12 pJ
against the specification's 3 pJ. Each attempt below was run with ``signoff sim signoff/sram16x16.toml
energy --corner tt --at mode=1 --at vdd=1.8 --at temp=27``, and its deck was then split by block with
``python3 benches/energy_split.py energy RUN/run.sp OUT``. The script gives ctrl, the decoder, the
replica and the write drivers of every column a supply source of their own, reruns the deck and prints
each block's share. Its total equals the testbench's figure (3.747 pJ against 3.7471 pJ in the first
attempt, 3.565 pJ against 3.5651 pJ in the third).

============================  ===========  ===========  ===========  ===========
Block (pJ)                    First macro  Clock gate   ctrl sized   Half dummy
============================  ===========  ===========  ===========  ===========
columns, without drivers      1.90         1.898        1.887        1.865
16 write drivers              0.40         0.000        0.000        0.000
ctrl                          1.20         1.250        1.167        1.093
decoder                       0.40         0.396        0.398        0.402
replica                       0.21         0.203        0.202        0.206
macro                         4.12         3.747        3.654        3.565
============================  ===========  ===========  ===========  ===========

The first macro's column is the earlier split of that macro, also one supply source for each block at tt.

Attempt 1: write clock gate
---------------------------

Every write driver clocked its D register on CLK in every cycle, reads included. ctrl now holds one
latch-based clock gate. A NAND of the EN and WE pins feeds a latch that is open while the clock is low,
and its output is ANDed with the clock into WCLK, which drives the 16 registers. The CLK pin drives only
ctrl. The enable latch opens on CKP and its own inverse, so a new enable reaches the AND one latch delay
after the AND's clock input has gone low, and WCLK does not glitch (see the unit testbench below). The
registers now take no charge in a read. ctrl takes 0.05 pJ more, for the gate's clock inverter, the
latch's clock gates and the NAND input on CKP, so the macro saves 0.37 pJ.

The unit testbench ``benches/unit/tb_clock_gate.sp`` runs ctrl alone through idle, write and read
cycles, once with EN and WE changing at the clock's fall and once 0.4 ns before its rise, and takes
WCLK's highest level outside the write cycles. Run in plain ngspice with the model includes that
``signoff sim`` writes, it gives 0.83 mV and 0.65 mV at tt, 1.8 V and 27 C, and 1.31 mV and 0.88 mV at
ff, 1.98 V and 85 C, with one WCLK pulse in each of the three write cycles.

Note that WCLK rises about four gate delays after CLK, so the D inputs need that much more hold time
and no more setup time than before. EN and WE pass a NAND before the gate's latch, so they need one
gate delay more setup time than the registers that sample them. The testbenches change every input half
a cycle after the clock edge.

Attempt 2: ctrl's drivers sized to their loads
----------------------------------------------

The RD driver (3.0/6.0 um) drove about 52 fF (17 wordline-driver enables, the decoder's wire and its own
drains) at a fanout of 3.6. It is now 2.0/4.0 um (fanout 5.4), and its input inverter 0.84/1.68 um.
The PRE_B NAND (4 um stacks) drives about 33 fF of precharge gates and wire, and rises with RD, two
stages before the wordline. It is now 2 um, and its input inverter 0.84/1.68 um. The clock buffer
(2.0/4.0 um) drives 35 to 38 fF of register clock gates on each phase at a fanout of 3.6 to 3.9, and the
CLKD stages run at fanout 2 to 3 because they set the timing margin after the dummy predecode, so both
were kept. Their own input and drain capacitance is a few fF, worth under 0.02 pJ.

With both changes, fast-mode access (access testbench, critical path, schematic) is 2.58 ns at ss,
1.62 V and -20 C, against 2.70 ns before, 2.44 ns at ss and 85 C, and 2.05 ns at snfp at both ends. The CLK
pin's edge is faster now that it drives ctrl alone, and the RD driver is slower, and these runs do not
separate the two.

Writes still land with both changes: the checker testbench (whole macro, schematic) reads the
checkerboard and its inverse back with no bit errors at tt in fast mode (1.8 V) and in low mode
(1.4 V, 27 C), and its highest unselected wordline is 16.4 mV and 11.2 mV against the 100 mV of the
wl_glitch row. March C- and the other corners were not run.

Attempt 3: half-scale dummy predecode
-------------------------------------

The CLKD chain's dummy predecode stage was a full copy of a predecode gate driving a lumped copy of a
predecode line (eight NAND3 inputs and 3.1 fF), and it switches in every cycle. It is now a half-scale
copy driving half that load, which keeps its delay at half the charge. The inverters after it are
unchanged.

The ctrl unit testbench (``benches/unit/tb_ctrl.sp``, run in plain ngspice with the model includes that
``signoff sim`` writes and the kit's standard-cell netlists) gives the CLKD margin, the time from the
old row's predecode lines falling below 10% to RD or WR reaching 10%, as follows.

=======================  ==============  ==============
Corner                   Full dummy      Half dummy
=======================  ==============  ==============
ss, 1.62 V, -20 C        0.329 ns        0.348 ns
ff, 1.98 V, 85 C         0.197 ns        0.179 ns
=======================  ==============  ==============

At ff the margin is still more than three FO4 (56 ps, delay tables). RWL rises 22 ps later at ss and
10 ps earlier at ff.

With the half-scale dummy, the checker testbench reads back with no bit errors at tt in both modes
(wl_glitch 16.4 mV and 11.9 mV), and powerup has no bit errors in its eight power-up states at tt and
at ss. Access is 2.57 ns at ss, 1.62 V and -20 C in fast mode, and 4.61 ns at ss, 1.35 V and 0 C in low
mode (4.87 ns for the first macro). At ff, 1.98 V and 85 C in fast mode, the corner where wl_glitch was
highest for the first macro, the checker reads back with no bit errors and the highest unselected
wordline is 23.1 mV, as before. The rbl testbench gives a stay-high margin of at least 661.9 mV in fast
mode (ff and fnsp, 1.62 and 1.98 V, 85 C) and 555.7 mV in low mode (1.35 and 1.45 V, 70 C), the same as
the first macro's 662 mV and 555 mV. March C- and the other corners of checker and powerup were not
run.

What remains
------------

The macro now takes 3.57 pJ, and the columns take 1.87 pJ of it. They hold the 16 read bitlines, each
with 16 drains of the picked read stack (RA 1.43/0.15 um, RPD 1.47/0.15 um), its precharge, the sense
stages and the latches, and every bitline swings fully at tt because the replica is timed for a weak
cell at ss. This share follows the cell. The sizing search bounds the read-bitline energy of its
points, and the figure must be taken again with the cell that it picks.

ctrl still takes 1.09 pJ against 0.5 pJ in the budget. ``python3 benches/energy_split.py energy
RUN/run.sp OUT --split ctrl`` gives its parts a supply source each, on the third attempt's deck:

=====================================  ==============
Part of ctrl                           Energy (pJ)
=====================================  ==============
RD register, RD, PRE_B and SAE         0.619
dummy register and predecode, CLKD     0.241
clock buffer and register clocks       0.187
input registers                        0.039
write clock gate                       0.008
=====================================  ==============

The rest of ctrl (the write enables and the read enable input) does not switch in a read. Most of
the read timing's share is the loads that it drives outside ctrl: by gate capacitance, the
16 sense stages' SAE inputs and wire (about 70 fF), RD (52 fF) and PRE_B (40 fF). The row stands in
``signoff/pending`` with 3.57 pJ.

At the corners
--------------

The row is stated at tt only. The same testbench, with the design of the last column above, reads as
follows at the corners (``signoff sim`` with ``--corner ss --at vdd=1.62 --at temp=-20`` and
``--corner ff --at vdd=1.98 --at temp=85``, fast mode, schematic):

=======================  ==============  ===============
Corner                   Charge (pC)     Energy (pJ)
=======================  ==============  ===============
ss, 1.62 V, -20 C        1.753           2.84
tt, 1.8 V, 27 C          1.981           3.57
ff, 1.98 V, 85 C         2.415           4.78
=======================  ==============  ===============

Attempt 4: a cell picked under a read-bitline energy bound
----------------------------------------------------------

The sizing search now holds the read-bitline energy of a word at or under 1.1 pJ (see the sizing page),
and the whole search picked point 20 of its front (RA 0.90/0.15 um, RPD 1.32/0.15 um). With that cell
and the ctrl of attempt 3, the energy testbench on the schematic (``signoff sim signoff/sram16x16.toml
energy --schematic --corner tt --at mode=1 --at vdd=1.8 --at temp=27``, then ``energy_split.py`` on its
deck) gives 3.02 pJ.

=====================================  ==============
Block                                  Energy (pJ)
=====================================  ==============
columns, without drivers               1.412
16 write drivers                       0.000
ctrl                                   1.088
decoder                                0.341
replica                                0.178
macro                                  3.020
=====================================  ==============

With the column and replica drawn
---------------------------------

The row is judged with the extracted column and replica, and the clean-clone CI run reads 4.96 pJ
(``signoff run signoff/sram16x16.toml``, extracted column and replica, schematic ctrl and decoder). The
drawn wires add 1.94 pJ, about 0.6 pF switched in a read, or 37 fF a column. The largest part is the
read bitline, which Magic extracts at 14 to 17 fF against the 6.6 fF that the search and the schematic
assumed (0.12 fF/um over the cell height). The rest is the wire of the sense stage's own nodes (SO,
the latch, SAEB and Q) and the column's share of PRE_B and SAE. The supply split cannot be repeated on
the extraction, because the extracted column is flat and its write-driver devices carry no names, so
the split above stays on the schematic.

Split by net, with the column and replica drawn
-----------------------------------------------

``make energy-split`` runs the energy testbench with ``signoff sim signoff/sram16x16.toml energy --corner
tt --at mode=1 --at vdd=1.8 --at temp=27`` into ``build/energy_split`` and then ``python3
benches/net_energy.py build/energy_split build/energy_split/net``. The figures below come from that run of
the extracted column and replica with the schematic ctrl and decoder. The script reruns the deck with the
voltage of every net of one column (XCOL0), the replica, ctrl, the decoder and the macro's own wires saved,
and books each net's energy as its capacitance times the sum of its rises in the measured cycle (200 to
210 ns) times VDD. The column's nets are counted 16 times, because every column reads the same word.

A net's capacitance is the sum of three parts.

- Wire: every capacitor that touches the net in the extracted column and replica and in the schematic
  blocks. A coupling capacitor between two nets counts in full on each of them, as if the other plate
  were quiet, and a capacitor to VDD counts as one to ground.
- Junctions and overlaps: each drain and source on the net. The charge per um2 of ad or as, per um of pd
  or ps beyond the gate edge, and of the gate-edge sidewall and overlap of each transistor size was
  measured in a small ngspice run of the kit's models at the run's corner and temperature. Each probe
  ramps the terminal from 0 V to VDD with the other terminals at the device's own rail (VSS for NMOS,
  VDD for PMOS, so the device is off) and divides the charge by VDD.
- Gates: each gate on the net, ramped from 0 V to VDD in the same run with drain, source and body at the
  rail. This holds the channel, both overlaps and the fringe.

Each waveform is clamped to the rails, the point-to-point ringing that trapezoidal integration leaves after
an edge is averaged out, and reversals under 5% of VDD are ignored, so a net that pulses up and back counts
its rise once and a net that only falls draws nothing. A net is booked to the block that drives it. In the
table, a column's net has the capacitance of one column and the energy of all 16. The lines "in each
column" give one column's part of a shared net's capacitance and the energy of all 16 parts.

==============================  ========  =====  ========  ========  =====  ======  ======  ===========
Net (fF)                        Block     Wire   Junction  Overlap   Gate   Total   Rise V  Energy (pJ)
==============================  ========  =====  ========  ========  =====  ======  ======  ===========
Read bitline RBL                column    13.02  7.72      3.63      2.68   27.05   1.80    1.402
SO                              column    5.26   1.79      0.36      2.07   9.49    1.92    0.525
SAEB                            column    4.44   0.74      0.16      1.45   6.79    1.80    0.352
LAT                             column    1.67   0.94      0.29      1.73   4.63    1.80    0.240
Q, wire with the 5 fF load      column    6.43   0.86      0.19      2.80   10.28   0       0.000
other column nets               column                                                      0.046
SAE                             ctrl      86.93  2.62      0.76      42.93  133.25  1.80    0.432
SAE in each column              ctrl      4.91   0         0         2.43   7.34    1.80    0.380
PRE_B                           ctrl      13.84  2.67      0.76      15.68  32.95   1.80    0.107
PRE_B in each column            ctrl      0.32   0         0         0.92   1.24    1.80    0.064
RD                              ctrl      3.10   2.62      0.76      34.87  41.36   1.80    0.134
CKN and CKP                     ctrl      6.00   5.24      1.52      47.85  60.63   1.80    0.196
other ctrl nets                 ctrl                                                        0.456
read wordline RWL0 (selected)   decoder   25.95  1.60      0.46      18.12  46.13   1.80    0.149
RWL_REP                         decoder   22.72  1.60      0.46      2.26   27.04   1.80    0.088
other decoder nets              decoder                                                     0.171
replica bitline RBLR            replica   15.60  7.75      3.66      2.68   29.69   1.80    0.096
other replica nets              replica                                                     0.153
==============================  ========  =====  ========  ========  =====  ======  ======  ===========

=====================================  ==============
Block                                  Energy (pJ)
=====================================  ==============
columns                                2.565
ctrl                                   1.325
decoder                                0.408
replica                                0.250
assigned                               4.548
measured (read_energy_pj)              4.957
unassigned                             0.410 (8.3%)
=====================================  ==============

The split accounts for 91.7% of the measured figure. The unassigned part is what no net's capacitance
holds: the short-circuit current of the gates while their inputs pass the middle (the sense inverter while
RBL falls through its trip, the keeper against the selected cell, the drivers' edges), leakage, and the
error of the coupling rule. None of these was measured on its own. Of the assigned figure, 0.47 pJ is in
capacitors between two nets that both move in the cycle, the largest SAE to SO in each column (1.43 fF),
and the rule counts each of those in full on both sides. With a reversal band of 1% or 10% of VDD in place
of 5%, the assigned figure is 4.61 pJ or 4.50 pJ. The nets that the testbench drives (CLK, EN, WE, the
addresses and D) are left out, because their charge comes from the input drivers' supply.

The read bitline takes 1.40 pJ, and under half of its 27.1 fF is wire. The sense stage's own nodes (SO,
SAEB and LAT) take 1.12 pJ more, and SAE, whose 133 fF sits mostly in the columns (7.3 fF each, of it
4.9 fF of wire), takes 0.43 pJ. SAE, RD and PRE_B together hold 207 fF and take 0.67 pJ, against the
estimate of 160 fF and 0.6 pJ below. Q falls in this cycle and draws nothing.

Attempts 5 to 7, split by net
-----------------------------

Each of the three attempts below was run with ``signoff sim signoff/sram16x16.toml energy --corner tt --at
mode=1 --at vdd=1.8 --at temp=27`` (extracted column and replica, schematic ctrl and decoder) and split with
``python3 benches/net_energy.py RUN RUN/net``, as in the split above.

- Attempt 5 (the bitline's track and shared drains). The read stack stands on end beside WBLB, so the two rows
  of each mirrored pair share one RA drain across their VSS edge, every cell taps the substrate under its VSS
  rail and the tap rows are gone, and the read bitline runs alone on met3. The cell is 2.955 um high in place
  of 3.295 um. The search was run again with the drawn junctions and the track's extracted capacitance, and
  picked point 20 (RA 0.80/0.15 um, RPD 1.04/0.15 um). The sense stage's devices were shrunk in the old slices
  (sense PMOS and latch pass PMOS 0.42 um, keeper 0.42/0.5 um, precharge 0.55 um, SAE driver 1.2/2.4 um).
- Attempt 6 (the sense stage drawn compact). read_sense is folded into three slices under the array, with SO
  and SAE apart and the bitline's devices in the slice next to the array. The sense PMOS and the latch pass PMOS
  went back to 0.84 um for the latch's setup (the note on the latch's setup) and the keeper back to 1.0 um (the
  note on the keeper's length). The estimated wordline wire of the whole macro, which counted the extracted
  columns' own wordlines a second time, was dropped, which takes about 9 fF off the selected RWL.
- Attempt 7 (the read stack picked by its bitline energy, commit 672691d). The search bounds the cells' and the
  sense stage's share of each bitline at 9.5 fF and the pick takes the lowest read-bitline energy: point 5 (RA
  0.45/0.16 um, RPD 0.55/0.15 um). The cell's own frame is 4.03 um wide and is widened to the 4.50 um pitch of
  its periphery. The replica cells moved to rows 1 and 2, next to the periphery, which shortens RWL_REP.

Capacitance in fF of one net (of one column for a column's net), energy in pJ of the macro:

=========================  ============  ============  ============  ============
Net                        Start         Attempt 5     Attempt 6     Attempt 7
=========================  ============  ============  ============  ============
RBL, each column           27.05, 1.402  19.36, 1.004  17.77, 0.921  14.72, 0.763
  of it wire               13.02         10.27         8.39          8.33
SO, each column            9.49, 0.525   7.10, 0.418   6.48, 0.381   6.46, 0.380
SAEB, each column          6.79, 0.352   5.98, 0.310   3.65, 0.189   3.65, 0.188
LAT, each column           4.63, 0.240   4.10, 0.213   4.17, 0.216   4.16, 0.216
SAE                        133.3, 0.432  118.7, 0.376  74.0, 0.240   73.9, 0.239
RD                         41.4, 0.134   41.4, 0.134   41.4, 0.134   41.4, 0.134
CKN and CKP                60.6, 0.196   60.6, 0.196   60.6, 0.196   60.6, 0.196
PRE_B                      33.0, 0.107   27.5, 0.089   27.0, 0.087   27.0, 0.087
selected RWL               46.1, 0.149   48.6, 0.158   39.5, 0.128   32.3, 0.105
RWL_REP                    27.0, 0.088   26.4, 0.086   24.0, 0.078   19.4, 0.063
replica bitline            29.7, 0.096   19.5, 0.063   18.2, 0.059   15.1, 0.049
=========================  ============  ============  ============  ============

=========================  ============  ============  ============  ============
Block (pJ)                 Start         Attempt 5     Attempt 6     Attempt 7
=========================  ============  ============  ============  ============
columns                    2.565         1.989         1.756         1.591
ctrl                       1.325         1.252         1.097         1.097
decoder                    0.408         0.415         0.376         0.339
replica                    0.250         0.212         0.190         0.180
assigned                   4.548         3.868         3.419         3.206
measured                   4.957         4.270         3.707         3.571
unassigned                 0.410 (8.3%)  0.402 (9.4%)  0.288 (7.8%)  0.364 (10.2%)
=========================  ============  ============  ============  ============

The unassigned part of attempt 7 is 10.2% of the measured figure, just past the 10% that the split is meant to
account for. It holds the short-circuit current of the sense inverters while their bitlines fall through the
trip, the keeper's current against the selected cell until SO turns it off, and the drivers' edges; it shrank
less than the rest, because the keeper went back to its 1 um length. Splitting the run by supply source per
block (the supply split above, with the write drivers left in the columns) gave 2.264 pJ for the columns of
attempt 5 against 1.989 pJ booked to their nets, so most of the unassigned energy is in the columns.

What keeps the row over
-----------------------

The row stands in ``signoff/pending`` with 3.57 pJ (attempt 7) after seven recorded attempts, 0.57 pJ over the
specification's 3 pJ and 0.77 pJ over the 2.80 pJ budget. The read bitline is still the largest single net at
0.76 pJ, and it is now at the budget's 14.5 fF (14.72 fF), but its wire is 8.33 fF against the 5 fF that the
budget allowed. The met3 track alone over the array extracts at 0.146 fF/um with its eight contact stacks
(1.6 fF of them), against about 0.087 fF/um for the same line over bare substrate, so a track under 5 fF would
need a column of about 2.5 um cells. The other nets that keep the row over are the latch's clocked load
(SO 0.38, SAE 0.24, LAT 0.22 and SAEB 0.19 pJ, 1.03 pJ in all) and ctrl's clock and read timing (1.10 pJ, of it
0.20 pJ on the two clock phases and 0.13 pJ on RD).

The levers left are larger changes than the seven attempts:

- A latch that loads SAE with one pass gate, without the local SAE inverter and the PMOS pass gate, would
  remove SAEB and about half of SAE (about 0.3 pJ), at the cost of a ratioed latch at 1.35 V.
- ctrl's clock phases and the input registers' clock gates, and the wordline drivers' enable inputs on RD, are
  sized for timing and could be trimmed by a few tenths of a fF each (about 0.05 pJ together).
- The RBL contact stacks are at the rules' minimum areas; a shorter cell is the remaining lever on the wire.
