Read energy over the specification's limit
==========================================

The read energy is taken over the read of the all-zeros word right after a read of the all-ones word, at
tt, 1.8 V and 27 C (energy testbench, whole macro, schematic). The first complete macro took 4.12 pJ
against the specification's 3 pJ. Each attempt below was run with ``signoff sim signoff/sram16x16.toml
energy --corner tt --at mode=1 --at vdd=1.8 --at temp=27``, and its deck was then split by block with
``python3 benches/energy_split.py energy RUN/run.sp OUT``. The script gives ctrl, the decoder, the
replica and the write drivers of every column a supply source of their own, reruns the deck and prints
each block's share. Its total equals the testbench's figure (3.747 pJ against 3.7471 pJ in the first
attempt).

============================  ==============  ==============  ==============
Block (pJ)                    First macro     Clock gate      ctrl sized
============================  ==============  ==============  ==============
columns, without drivers      1.90            1.898           1.887
16 write drivers              0.40            0.000           0.000
ctrl                          1.20            1.250           1.167
decoder                       0.40            0.396           0.398
replica                       0.21            0.203           0.202
macro                         4.12            3.747           3.654
============================  ==============  ==============  ==============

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
1.62 V and -20 C, against 2.70 ns before, 2.44 ns at ss and 85 C, and 2.05 ns at snfp and 85 C. The CLK
pin's edge is faster now that it drives ctrl alone, and the RD driver is slower, and these runs do not
separate the two.

Writes still land with both changes: the checker testbench (whole macro, schematic) reads the
checkerboard and its inverse back with no bit errors at tt in fast mode (1.8 V) and in low mode
(1.4 V, 27 C), and its highest unselected wordline is 16.4 mV and 11.2 mV against the 100 mV of the
wl_glitch row. March C- and the other corners were not run.

What remains
------------

The columns take 1.89 pJ. They hold the 16 read bitlines, each with 16 drains of the picked read stack
(RA 1.43/0.15 um, RPD 1.47/0.15 um), its precharge, the sense stages and the latches, and every bitline
swings fully at tt because the replica is timed for a weak cell at ss. This share follows the cell. The
sizing search bounds the read-bitline energy of its points, and the figure must be taken again with
the cell that it picks.

ctrl still takes 1.17 pJ against 0.5 pJ in the budget. An estimate from gate capacitance puts most of it
in loads that ctrl drives and cannot shrink: the 16 sense stages' SAE inputs and wire (about 70 fF),
RD (52 fF), PRE_B (40 fF), the two clock phases of seven registers (75 fF), and the dummy register and
predecode path that time CLKD (about 0.25 pJ). The row stands in ``signoff/pending`` with 3.65 pJ.

At the corners
--------------

The row is stated at tt only. The same testbench, with the same design as the last column above, reads
as follows at the corners (``signoff sim`` with ``--corner ss --at vdd=1.62 --at temp=-20`` and
``--corner ff --at vdd=1.98 --at temp=85``, fast mode, schematic):

=======================  ==============  ===============
Corner                   Charge (pC)     Energy (pJ)
=======================  ==============  ===============
ss, 1.62 V, -20 C        1.774           2.87
tt, 1.8 V, 27 C          2.030           3.65
ff, 1.98 V, 85 C         2.460           4.87
=======================  ==============  ===============
