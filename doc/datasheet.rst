sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit static RAM macro on SKY130 (sky130A, logic rules) for a scratchpad
beside a small processor or accelerator. Its 8T cell has a read port decoupled from the storage nodes,
so a read never disturbs the cell. Each cycle reads or writes one whole word at the rising edge of CLK.
A read is self-timed by a replica bitline, and the MODE pin selects a fast mode at 1.62 to 1.98 V or a
low-voltage mode at 1.35 to 1.45 V.

Each figure below names its source: the real-number **model**, the **schematic**, or the **extracted**
layout (the drawn column and replica extracted by Magic, capacitance only, with ctrl and the decoder as
schematics carrying estimated wire loads). Unless a figure names another run, it comes from the
clean-clone CI run listed under `Sources of the figures`_.

Features
--------

- 16 words of 16 bits, 256 bits, one read or write of a whole word each cycle
- 8T cell with a separate read port: no read disturbance, no column multiplexer, no half-selected cell
- Read self-timed by a replica column of two cells, whose tap follows MODE
- Fast mode: 1.62 to 1.98 V, -20 to 85 C, read access 2.81 ns at the slow corner (extracted)
- Low-voltage mode: 1.35 to 1.45 V, 0 to 70 C, read access 4.96 ns at the slow corner (extracted)
- Q holds the last word read through write and idle cycles
- A real-number SystemVerilog model (``model/sram16x16.sv``) within 2.8% of the transistors' access over
  each mode's supply and temperature range, with one parameter set for each process corner of the
  sign-off run (``model/sram16x16_params.svh``)
- A March C- self-test controller (``rtl/march_bist.sv``) routed by the stock sky130_fd_sc_hd flow

Block diagram
-------------

::

            A[3:0] WE EN CLK MODE                      D[15:0]
                 |                                        |
            +----v-----+   RD, WR, PRE_B, SAE    +--------v--------+
            |   ctrl   |------------------------>| 16 x column     |
            +----+-----+                         |  16 x bitcell8t |
                 | A_q, RD, WR                   |  write_driver   |
            +----v-----+  RWL[15:0] WWL[15:0]    |  read_sense     |
            | decoder  |------------------------>|  (precharge,    |
            +----------+                         |   keeper, sense,|
                 | RWL_REP                       |   latch)        |
            +----v-----+  SAE_REQ -> ctrl        +--------+--------+
            | replica  |  (MODE-selected tap)             |
            +----------+                               Q[15:0]

ctrl registers A, EN and WE at CLK and launches the read wordline (RD) or the write wordline (WR) from a
delayed copy of CLK, so the address has settled before a wordline opens. In a read, the replica row's
wordline opens with the selected row, and the replica bitline's detector, through the tap that MODE
selects, tells ctrl when the weakest cell has developed its bitline. ctrl then pulses SAE, and the
column's output latches take the sensed word and hold it on Q after SAE falls. In a write, ctrl's clock
gate clocks the write drivers' D registers, and the drivers hold both write bitlines for the whole cycle.

Pins
----

The input capacitance is the largest over the rising and falling edge of a 100 ps rail-to-rail ramp, at
tt, 1.8 V and 27 C (extracted, ``make datasheet-data``, method in the datasheet data page). A[3:0] is
measured on A0 and D[15:0] on D0, because every bit of a bus drives its own copy of the same circuit.

=======  =========  ========  ===========================================================
Pin      Direction  C_in      Function
=======  =========  ========  ===========================================================
CLK      input      7.6 fF    rising edge starts the cycle
EN       input      8.0 fF    1 accesses the macro in this cycle, 0 is an idle cycle
WE       input      8.2 fF    1 writes, 0 reads (sampled with EN)
MODE     input      5.4 fF    1 is fast mode, 0 is low-voltage mode (static, see below)
A[3:0]   input      5.5 fF    word address
D[15:0]  input      2.4 fF    write data
Q[15:0]  output               read data, held until the next read
VDD      supply               1.35 to 1.98 V, by mode
VSS      supply               ground
=======  =========  ========  ===========================================================

The SPICE port order of the top subcircuit (``cells/sram16x16.spice``) is ``CLK EN WE MODE A0 A1 A2 A3
D0 .. D15 Q0 .. Q15 VDD VSS``. The testbenches load each Q with a sky130_fd_sc_hd__inv_1 and 5 fF.

Operation
---------

=====  =====  ===========================================================
EN     WE     Cycle
=====  =====  ===========================================================
0      x      idle: no wordline opens, Q holds
1      0      read: the word at A appears on Q after the access time
1      1      write: D is written into the word at A, Q holds
=====  =====  ===========================================================

Operating conditions
--------------------

=============================  ================  ======================
Condition                      Fast mode         Low-voltage mode
=============================  ================  ======================
MODE                           1                 0
VDD                            1.62 to 1.98 V    1.35 to 1.45 V
Junction temperature           -20 to 85 C       0 to 70 C
Rated cycle                    5 ns              10 ns
=============================  ================  ======================

The rated cycle is the period at which the checkerboard testbench (write the checkerboard, read it,
write its inverse, read it) runs without a bit error at every corner of the mode in the sign-off run.

Power-up and MODE changes
-------------------------

The macro has no reset pin. Follow these rules:

- After VDD is up, give the macro one clocked idle cycle (EN low at a rising edge of CLK) before the
  first access. That cycle clears the read launch register, which can power up set.
- The words hold unknown data after power-up until they are written, and Q is unknown until the first
  read.
- Change MODE only after EN has been low for a whole cycle, and keep it static while you access the
  macro.
- Raise VDD to at least 1.62 V before you set MODE to 1, and clear MODE before VDD falls below 1.62 V.

The model checks each rule and puts X on Q with an error message when one is broken.

The testbenches below follow these rules. Every row counts the bits read wrong, and each read back
without a bit error at every condition of the row (extracted column and replica, ``signoff sim`` of
each row's conditions on commit da332b7).

==============================  ===============  ===================================  ======================================  ==========
Rows                            Testbench        Start                                Mode, corners and conditions            Bit errors
==============================  ===============  ===================================  ======================================  ==========
powerup                         powerup          RD set, SAE and the replica bitline  fast, every corner at its own supply    0
                                (critical path)  low                                  and temperature
powerup_states                  powerup          each of the 8 states of RD, SAE and  fast, tt, 1.8 V, 27 C                   0
                                                 the replica bitline
powerup_low_slow                powerup          as powerup                           low-voltage, ss and snfp, 1.35 V, 0 C   0
powerup_low_fast                powerup          as powerup                           low-voltage, ff and fnsp, 1.45 V, 70 C  0
powerup_ramp_typ, _slow, _fast  powerup_ramp     every node at 0 V, VDD ramped from   low-voltage, 1.35 V, tt at 27 C, ss at  0
                                (critical path)  0 V                                  0 C and ff at 70 C
mode_change_typ, _slow, _fast   mode_change      DC operating point in fast mode at   both modes, 1.62 V and 1.35 V, tt at    0
                                (whole macro)    1.62 V                               27 C, ss at 0 C and ff at 70 C
==============================  ===============  ===================================  ======================================  ==========

In the powerup testbench the state of the critical word (row 15), the read launch register (RD), SAE
and the replica bitline is set with ``.ic``, and every other node starts at 0 V. One clocked idle cycle
follows, then a read of the critical word, a write of its inverse and a read back, at 10 ns in fast
mode and 15 ns in low-voltage mode. The state that no SAE edge clears is RD set with SAE and the replica
bitline low, and it is the start of powerup, powerup_low_slow and powerup_low_fast.

In powerup_ramp no node has an initial state. VDD rises from 0 V to 1.35 V in 1 us with MODE at 0 and
CLK held low, and the drivers' supply and input levels follow it. One clocked idle cycle follows, then
the critical word is written, read, written with its inverse and read again at the rated 10 ns cycle.
At tt the ramp left RD clear, SAE low, precharge on and the replica bitline at VDD before the first
clock edge (the same testbench with those nodes saved, on the same commit), so the ramp does not reach
the state that no SAE edge clears, and only the rows that set that state with ``.ic`` cover it. Those
nodes were not saved at ss and ff.

In mode_change, four words (0x5555 at address 0, 0xAAAA at 5, 0xFFFF at 10 and 0x0000 at 15) are
written in fast mode at 1.62 V and the rated 5 ns cycle, and an idle cycle follows. Every input of the
testbench, MODE too, changes half a cycle before the edge that samples it, so MODE is cleared in the
middle of that idle cycle, once EN has been low for a whole cycle. VDD then falls to 1.35 V in 100 ns
over ten idle cycles, and after one more idle cycle the four words are read in low-voltage mode at the
rated 10 ns cycle. VDD rises back to 1.62 V in 100 ns over ten idle cycles, MODE is set in the middle
of the next idle cycle, 5 ns after VDD has reached 1.62 V, and after one idle cycle in fast mode the
four words are read at 5 ns. CLK runs through the supply ramps, and the drivers' supply and input
levels follow VDD. The MODE change runs only between 1.62 V and 1.35 V, at tt, ss and ff, so snfp,
fnsp, the upper ends of both supply ranges and the temperatures outside 0 to 70 C are not run.

The whole-macro testbenches that start from the DC operating point show 0.73 mA on VDD there at tt and
1.8 V in fast mode (energy testbench of the sign-off run). That operating point leaves 48 cells (rows 6,
11 and 13 of every column) and a latch in ctrl at their metastable mid-point, with Q and QB both at
0.81 V. These points are unstable, so a supply ramp does not stop there, and the testbenches write
every word before they read it. The current is a state of the solver, not a supply current of the
macro. The supply-ramp testbench holds the critical path, not the whole macro, so a power-up transient
of the whole macro from 0 V was not simulated to show it.

Timing
------

Read access is from CLK at 50% to the last Q bit at 50%, with each input driven by a
sky130_fd_sc_hd__inv_2 from a 100 ps edge.

.. image:: access_supply.png

The plot shows the read access against VDD at every corner, at the cold end of each mode where it is
longest. Lines are the shipped model, with the parameter set of each corner, and circles the extracted
critical path, both from ``make datasheet-access`` (``doc/access_supply.csv``). The model reads 0.37 to
2.72% early at every point.

The access at every corner of the sign-off rows fast_access and low_access (extracted critical path,
at each mode's lowest supply) is below. The limits are 4.5 ns in fast mode and 12 ns in low-voltage mode
(stretch 8 ns). The snfp corner is the kit's fs section and fnsp its sf section.

==========  ===============  ===============  ===============  ===============
Corner      Fast, 1.62 V,    Fast, 1.62 V,    Low, 1.35 V,     Low, 1.35 V,
            -20 C            85 C             0 C              70 C
==========  ===============  ===============  ===============  ===============
tt          2.26 ns          2.17 ns          3.76 ns          3.37 ns
ss          2.81 ns          2.66 ns          4.96 ns          4.34 ns
ff          1.89 ns          1.83 ns          2.95 ns          2.71 ns
snfp        2.24 ns          2.24 ns          3.82 ns          3.59 ns
fnsp        2.37 ns          2.17 ns          4.09 ns          3.41 ns
==========  ===============  ===============  ===============  ===============

At each mode's top supply the same testbench, run for the rows model_fast_top and model_low_top, gives
these.

==========  ===============  ===============  ===============  ===============
Corner      Fast, 1.98 V,    Fast, 1.98 V,    Low, 1.45 V,     Low, 1.45 V,
            -20 C            85 C             0 C              70 C
==========  ===============  ===============  ===============  ===============
tt          1.54 ns          1.59 ns          3.06 ns          2.85 ns
ss          1.86 ns          1.91 ns          3.93 ns          3.59 ns
ff          1.32 ns          1.38 ns          2.46 ns          2.33 ns
snfp        1.55 ns          1.63 ns          3.13 ns          3.01 ns
fnsp        1.58 ns          1.58 ns          3.22 ns          2.88 ns
==========  ===============  ===============  ===============  ===============

The critical path carries, in each of its 15 cut columns, the drawn column's extracted wire and
coupling, and reads within 0.2% of the whole macro (16 extracted columns) on the same stimulus. In the
sign-off run the whole macro read in 1.374 ns at ff, 1.98 V, 85 C and in 4.953 ns at ss, 1.35 V, 0 C
(testbench access_macro), against 1.377 ns and 4.960 ns on the critical path. At ss, 1.62 V, -20 C it
read in 2.806 ns in a run of the same deck on commit a4f6aed outside CI, against 2.809 ns.

Setup, hold and the shortest cycle come from the input timing page (``make timing``, run on commit
8bbc531, extracted critical path, nominal devices). Setup and hold are the worst over both ends of each
mode: ss at the mode's lowest supply, cold, and ff at its top supply, hot. Each figure includes one
bisection step (20 ps) past the last passing edge, and each line names the edge and the end that set it.

=========  ==========================================  ==========================================
Pins       Fast mode, setup / hold                     Low-voltage mode, setup / hold
=========  ==========================================  ==========================================
A[3:0]     0.043 ns (ss) / 0.058 ns (ff)               0.050 ns (ss) / 0.058 ns (ff)
EN, WE     0.052 ns (ss) / 0.052 ns (ff)               0.081 ns (ss) / 0.050 ns (ff)
D[15:0]    -0.180 ns (ff) / 0.417 ns (ss)              -0.294 ns (ff) / 0.734 ns (ss)
=========  ==========================================  ==========================================

D is sampled on the gated write clock, which lags CLK most at ss, so D's hold is set at ss and its setup
at ff, where the lag is shortest. A negative setup means that D may change after CLK: D must be stable
from 0.180 ns to 0.417 ns after CLK in fast mode and from 0.294 ns to 0.734 ns after CLK in low-voltage
mode. A register that launches D from the same clock edge needs a shortest clock to its output, plus the
wire, of at least 0.417 ns (fast) or 0.734 ns (low) at its own fast conditions, or delay cells on D.
The rows d_hold_fast and d_hold_low write the word with D held for exactly these holds at ss and read it
back. The address and the controls are sampled by ctrl's input registers right at CLK. The input timing
page gives each pin and edge at both ends.

=====================================  ===========  ================  ===========================
Figure                                 Fast mode    Low-voltage mode  Set by
=====================================  ===========  ================  ===========================
Setup, worst of all pins               0.052 ns     0.081 ns          EN and WE rising, ss
Hold, worst of all pins                0.417 ns     0.734 ns          D falling, ss
Shortest cycle                         3.20 ns      5.80 ns           write and read pattern, ss
Rated cycle                            5 ns         10 ns             checkerboard at every corner
=====================================  ===========  ================  ===========================

The real-number model checks every input against the worst of all pins. The figures carry no allowance
for mismatch or for an input slope other than the testbenches' 100 ps.

Output load and clock to Q
~~~~~~~~~~~~~~~~~~~~~~~~~~

The read access grows with the load on Q. The table gives it at the worst corner of each mode with a
sky130_fd_sc_hd__inv_1 on every Q, as in the testbenches, plus a capacitor of 5 fF (the testbenches'
load), 20 fF or 50 fF from Q to ground (extracted critical path, ``make datasheet-load``,
``doc/output_load.csv``).

==================  ===========================  ===========================
Load on each Q      Fast mode, ss, 1.62 V,       Low-voltage mode, ss,
                    -20 C                        1.35 V, 0 C
==================  ===========================  ===========================
inv_1 + 5 fF        2.81 ns                      4.96 ns
inv_1 + 20 fF       2.97 ns                      5.22 ns
inv_1 + 50 fF       3.28 ns                      5.71 ns
==================  ===========================  ===========================

Each added femtofarad costs about 10.5 ps in fast mode and 16.6 ps in low-voltage mode, and the
access stays inside the specification's 4.5 ns and 12 ns (stretch 8 ns) at 50 fF. The slowest bit rises.
With inv_1 + 5 fF the testbench gives the sign-off access testbench's own figure on this design
(2.8088 ns at ss, 1.62 V and -20 C in both). The access table above comes from the sign-off run listed
under `Sources of the figures`_.

For the hold check of the register that takes Q, the clock to Q is the time from CLK at 50% to the
first Q bit that leaves its old level by 10% of VDD, which is to say a falling Q crossing 90% of VDD or
a rising Q crossing 10%. It is taken over both reads of the access testbench, in which every bit falls
and then rises, at the fast corner and the mode's top supply at both ends of its temperature range.

==================  =============================  =============================
Load on each Q      Fast mode, ff, 1.98 V,         Low-voltage mode, ff, 1.45 V,
                    -20 C and 85 C                 0 C and 70 C
==================  =============================  =============================
inv_1 + 5 fF        1.239 ns and 1.297 ns          2.359 ns and 2.224 ns
inv_1 + 20 fF       1.262 ns and 1.328 ns          2.392 ns and 2.261 ns
inv_1 + 50 fF       1.293 ns and 1.362 ns          2.433 ns and 2.304 ns
==================  =============================  =============================

The shortest clock to Q is 1.24 ns in fast mode, where the cold end is shorter, and 2.22 ns in
low-voltage mode, where the hot end is shorter, both with inv_1 + 5 fF. A lighter load gives a
shorter time. The cut columns carry the drawn column's wire, so every bit moves within 0.1 ps of the
drawn column's Q15. The figures come from nominal devices and carry no allowance for mismatch.

Power
-----

Energy per cycle is the charge that the macro's own VDD delivers from one rising edge of CLK to the
next, times VDD. The testbenches drive every input through a sky130_fd_sc_hd__inv_2 on a supply of its
own, so the input pins' charge is not counted, and load each Q with a sky130_fd_sc_hd__inv_1 and 5 fF.
The cycles are these:

- Read: the all-zeros word right after a read of the all-ones word, so every read bitline of the
  selected row discharges.
- Write: the all-zeros word into a word that holds all ones, right after a write of the all-ones word
  at another address, so every D register, write bitline pair and cell of the row flips and every
  address bit changes.
- Idle: EN low with CLK running and A, D and WE held, averaged over the second and third idle cycles
  after a read, which hold one rise and one fall of ctrl's dummy address register.

Standby leakage is the VDD current with the clock stopped and EN low, averaged over the last 20 ns of a
200 ns idle transient, divided by the 256 bits.

The table gives each figure at typical in both modes, at the mode's rated cycle (whole macro,
extracted, ``make datasheet-energy``, ``doc/energy.csv``).

===================  ===========================  ===========================
Figure               Fast mode, tt, 1.8 V, 27 C,  Low-voltage mode, tt,
                     5 ns cycle                   1.4 V, 27 C, 10 ns cycle
===================  ===========================  ===========================
Read energy          3.46 pJ                      2.01 pJ
Write energy         4.55 pJ                      2.68 pJ
Idle energy          0.42 pJ                      0.24 pJ
Leakage per bit      0.235 nA                     0.108 nA
===================  ===========================  ===========================

In fast mode at the 5 ns cycle, the read energy is 2.75 pJ at ss, 1.62 V and -20 C, and 4.57 pJ at ff,
1.98 V and 85 C (extracted, same run). The write takes 3.67 pJ and 5.91 pJ at those corners, and the
idle cycle 0.32 pJ and 0.66 pJ.

In an idle cycle no wordline opens, and no bitline, write driver or Q moves. ctrl takes all but 0.2% of
the charge, because its clock buffer and the dummy path that times CLKD run in every cycle, whether EN
is high or low. The split below gives each part of ctrl its own supply (``doc/energy_idle.csv``, same
run).

=====================================================  ===========  ================
Part of ctrl (its nets that switch)                    Fast mode    Low-voltage mode
=====================================================  ===========  ================
Dummy address register (T, TB), edge detector (LT,     0.234 pJ     0.131 pJ
LTB, LTT, EDGE, EDGEB), half-scale dummy predecode
(DLINE), CLKD stages (DM1, CLKDB, CLKD)
Clock buffer (CKN, CKP, and the clock inputs of the    0.181 pJ     0.108 pJ
six input registers, the dummy register and both
latches that they drive)
Write clock gate (CKPB and its latch)                  0.007 pJ     0.004 pJ
Input registers, RD register, rest of ctrl, decoder,   within       within
replica and columns                                    0.001 pJ of  0.001 pJ of
                                                       zero each    zero each
=====================================================  ===========  ================

Split by net in fast mode, CKN and CKP take 0.196 pJ (47%), the CLKD stages 0.064 pJ, the dummy
register's T, TB and its own nodes 0.051 pJ, the dummy predecode with DLINE 0.051 pJ, the edge detector
0.043 pJ and CKPB 0.006 pJ, and 2.4% of the charge is left unassigned. CLKD also clocks the RD register
and reaches the write wordline NAND, but with EN low RD, WR, WCLK, SAE and PRE_B keep their levels, and
the input registers and the decoder see no input change. Leakage adds 0.5 fJ to an idle cycle in fast
mode and 0.4 fJ in low-voltage mode (the leakage per bit times 256 bits, VDD and the cycle).

The specification's rows are judged in the sign-off run, on the energy testbench (whole macro, 10 ns
cycle in fast mode) and the leak testbench.

===================  ==========================  ============  ===============  ==========================
Figure               Condition                   Value         Limit            Source
===================  ==========================  ============  ===============  ==========================
Read energy          tt, 1.8 V, 27 C, fast mode  3.57 pJ       at most 3 pJ     extracted, not met
Read energy          ss, 1.62 V, -20 C           2.76 pJ                        extracted, printed
Read energy          ff, 1.98 V, 85 C            4.75 pJ                        extracted, printed
Standby leakage      ff, 1.45 V, 70 C, low mode  8.31 nA       at most 2 nA     extracted, stretch, not met
                                                 a bit         a bit
===================  ==========================  ============  ===============  ==========================

Split by net, the read energy at tt books 1.59 pJ to the 16 columns, 1.10 pJ to ctrl, 0.34 pJ to the
decoder and 0.18 pJ to the replica, with 0.36 pJ left unassigned (``make energy-split``). Each read
bitline carries 14.72 fF, 8.33 fF of it wire, and takes 0.76 pJ over the 16 columns, and the latch's
clocked nets (SO, SAE, LAT and SAEB) take 1.03 pJ. The read-energy note gives the seven attempts and
what would reach the limit, and the leakage page splits the
leakage by block (the wordline drivers' output PMOS lead). The read energy at ss and ff above comes
from ``make datasheet-energy``. The macro's configuration prints it at ss and ff too, at a 10 ns cycle
(row read_energy_corners, which gates nothing).

On the design of ``make datasheet-energy`` (commit 6e02019), the sign-off's energy testbench gives
3.57 pJ at tt, 1.8 V and 27 C (``signoff sim signoff/sram16x16.toml energy --corner tt --at mode=1
--at vdd=1.8 --at temp=27``), and the testbench of the table above gives 3.45 pJ at the same 10 ns
cycle (``signoff sim benches/unit/energy.toml energy_modes --corner tt_fast --at tper=1e-8``) against
3.46 pJ at 5 ns, so the cycle does not move the read energy. Both read the all-zeros word at address 0
right after the all-ones word at address 1. They differ in the other words' data (word 15 holds all
ones here), in the write before the two reads, and in the direction in which the dummy register
toggles in the measured cycle. The 0.12 pJ between them was not traced to its cause.

Margins
-------

The cell's margins come from 40 mismatch samples a condition on the cell alone (schematic). The read
margins come from 40 mismatch samples a condition on the read path, with every device of the bench
under mismatch, the replica included (extracted column and replica). The bitline margin is the read
bitline that must stay high, with its 15 unselected cells pulling, at the moment the latch closes
(extracted critical path, nominal devices).

==============================  =====================================  ===========  ==========  ==============
Figure                          Worst condition                        Value        Limit       Source
==============================  =====================================  ===========  ==========  ==============
Hold SNM, mean of 40            fnsp, 1.35 V, 0 C                      433.5 mV     120 mV min  schematic
Hold SNM, sigma of 40           fnsp, 1.35 V, 0 C                      19.9 mV      138 mV max  schematic
Hold SNM, mean - 4 sigma        lowest mean, highest sigma             354.1 mV     120 mV min  schematic
Write margin, mean of 40        snfp, 1.35 V, 0 C                      357.8 mV     140 mV min  schematic
Write margin, sigma of 40       snfp, 1.35 V, 0 C                      33.2 mV      302 mV max  schematic
Write margin, mean - 4 sigma    snfp, 1.35 V, 0 C                      224.8 mV     140 mV min  schematic
Read margin, fast, mean         snfp, 1.62 V, -20 C                    1,138 ps     0 min       extracted
Read margin, fast, - 4 sigma    lowest mean, highest sigma             981.1 ps     0 min       extracted
Read margin, low, mean          snfp, 1.35 V, 70 C                     1,849 ps     0 min       extracted
Read margin, low, - 4 sigma     lowest mean, highest sigma             1,465 ps     0 min       extracted
Latched value, both modes       every sample of every condition        0 errors     0 max       extracted
Stay-high bitline, fast         ff, 1.62 V, 85 C                       720 mV       150 mV min  extracted
Stay-high bitline, low          ff, 1.35 V, 70 C                       594 mV       150 mV min  extracted
Unselected wordline glitch      ff, fast mode                          66.0 mV      100 mV max  extracted
==============================  =====================================  ===========  ==========  ==============

The read margin is the lead of SAE's fall over the critical cell's sense output at the latch input, less
the latch's setup time, so a positive figure means the word is captured. Each sample also reads the value
that the latch holds after SAE falls, and no sample held the wrong one. The hold figures are the
lowest mean and the highest sigma over 10 groups (every corner at 0 and 70 C).

.. image:: butterfly.png

.. image:: write_margin.png

The butterfly is the nominal cell at tt, 1.35 V and 27 C (schematic, 557.3 mV in the smaller lobe). The
histogram is the 40 write-margin samples at snfp, 1.35 V and 0 C (schematic, ``make datasheet-data``).

Layout
------

Only the column and the replica column are drawn. ctrl, the decoder and the macro's floorplan are not.

=================  =================  ===========  ====================================================
Block              Size               Area         Contents
=================  =================  ===========  ====================================================
Bit cell           4.030 x 2.815 um   11.344 um2   8T cell from the sizing template, own frame
Cell pitch         4.500 x 2.815 um   12.668 um2   the cell widened to the periphery's pitch
Column             4.500 x 79.085 um  355.882 um2  16 cells in mirrored rows, precharge, keeper, sense
                                                   stage, output latch, write driver
Replica column     4.980 x 65.890 um  328.132 um2  2 replica cells, 14 dummies, keepers, detector,
                                                   delay chain, MODE multiplexer, buffer
=================  =================  ===========  ====================================================

The sizes are the column's and the replica's extent over every layer, from the layout record
(``doc/layout_figures.csv``, written by ``make layout``). Both pass the kit's DRC (KLayout and Magic) and
LVS (Magic and netgen) in ``signoff run signoff/column.toml`` and ``signoff run signoff/replica.toml``, which
extract 146.0 fF of wire in the column and 94.0 fF in the replica, and the implants' enclosure of diffusion and
tap (nsd.5a and psd.5a), which those decks do not check, in ``tests/test_implant_enclosure.py``. Sixteen columns and the replica span
76.980 um along the wordlines.

.. image:: column.png

.. image:: replica.png

Cell sizing
-----------

The cell's widths and lengths come from a multi-objective search (read current, leakage and area,
under hold and write margin constraints, with the read bitline's energy bounded), described in the sizing
page. The picked cell is point 5 of the recorded front, the one with the lowest read-bitline energy: PD
0.48/0.16, PU 0.42/0.27, AX 0.47/0.18, RA 0.45/0.16 and RPD 0.55/0.15 um. Its figures in the front are a
read current of 41.8 uA, a leakage of 0.024 nA and a read-bitline energy of 0.787 pJ (nominal, schematic,
``make front``, ``doc/front.csv``). The sizing page gives the condition of each.

.. image:: front.png

Model
-----

``model/sram16x16.sv`` has the macro's ports, with VDD as a real input and the temperature as the
parameter ``TEMP_C``, and behaves as the rules above say. Its read access is the sum of five terms: the
launch (CLK to RD), the replica row's wordline (RD to RWL_REP at the far end of the row), the bitline (the
replica bitline's capacitance times the swing to the detector's trip, over the replica cells' read
current), the tap that MODE selects, and SAE to Q. Each term of each mode is measured by the access
testbench (``model/characterise.py``) at the four ends of the mode's range, at its lowest and top supply,
cold and hot, and the model interpolates between them. ``model/sram16x16_params.svh`` holds one parameter
set for each process corner, covering both modes (the README shows how to instantiate the model with
one), and the setup, hold and cycle checks take the figures of the table above. The model stops with an
error when a parameter is missing. The model page gives the equations and the error at every condition.

In the sign-off run the shipped model's access is within 1.34 to 2.72% of the extracted critical path at
all 42 conditions of the model rows, at each mode's lowest and top supply, both temperature ends and the
typical corner's own point (limit 10%), and within 1.68% and 2.02% of the whole macro at ff, 1.98 V,
85 C and ss, 1.35 V, 0 C. It reads early at each. The access plot above shows the model against the
transistors across each mode's supply.

Self-test controller
--------------------

``rtl/march_bist.sv`` runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0) over the
16 words and reports ``done`` and ``fail``. Its testbench around the model passes on the good model and
reports the forced stuck bit and coupled pair, and no output is unknown after reset (rows bist_bench
and bist_reset). The stock flow routes it with no violation, 0.50 ns of setup slack and 0.20 ns of hold slack at a
10 ns clock over its slow and fast corners with a 5% derate (212 cells, 1,817 um2 of cells). The controller and
flow pages give its ports and the run.

.. image:: bist_layout.png

Specification rows
------------------

Every row of the specification was run in the sign-off run. Only read_energy is not met, and the
stretch row standby_leakage is printed as missed. ``signoff/pending`` holds read_energy with its
figure and the seven attempts.

=======================================  ============================  ==============================  ==========
Rows                                     Limit                         Worst figure                    Met
=======================================  ============================  ==============================  ==========
march_fast_typ, march_low_typ            0 bit errors                  0                               yes
checker_fast, checker_low_*              0 bit errors                  0 at every corner               yes
fast_access                              at most 4.5 ns                2.81 ns (ss, -20 C)             yes
low_access                               at most 12 ns                 4.96 ns (ss, 0 C)               yes
low_access_stretch                       at most 8 ns                  4.96 ns                         yes
rbl_margin_fast, rbl_margin_low          at least 150 mV               720 mV, 594 mV (ff)             yes
hold_snm_mean, hold_snm_sigma            at least 120 mV, at most      433.5 mV, 19.9 mV (fnsp)        yes
                                         138 mV
write_margin_mean, write_margin_sigma    at least 140 mV, at most      357.8 mV, 33.2 mV (snfp)        yes
                                         302 mV
read_energy                              at most 3 pJ                  3.57 pJ (tt)                    no
standby_leakage (stretch)                at most 2 nA a bit            8.31 nA (ff)                    no
model_fast, model_low                    at most 10%                   2.72% (snfp), 2.16% (ss)        yes
model_fast_top, model_low_top            at most 10%                   2.54% (ff), 2.09% (snfp)        yes
model_fast_typ, model_low_typ            at most 10%                   1.34%, 1.52% (tt)               yes
bist_bench, bist_reset                   0                             0                               yes
flow_violations                          0                             0                               yes
flow_setup_slack, flow_hold_slack        at least 0                    0.50 ns, 0.20 ns                yes
=======================================  ============================  ==============================  ==========

The project adds its own rows: the read margins above with their 4-sigma goals and the latched value,
the wordline glitch, the power-up cases, the MODE changes, the model against the whole macro (1.68% and
2.02%), D written at its documented hold in each mode, and the drawn blocks' own rows (a write and read
of both values in the column, and the replica's tap delay in each mode inside its window). All are met.

Views
-----

=====================================  ==========  ==========================================================
View                                   Delivered   Where
=====================================  ==========  ==========================================================
SPICE netlist of the macro             yes         ``cells/sram16x16.spice`` and the blocks in ``cells/``
Layout of the column and the replica   yes         drawn by ``make layout`` into ``build/gds/`` (GDS is not
                                                   committed)
Extracted column and replica           yes         ``signoff extract``, capacitance only, as the sign-off
                                                   testbenches use them
Real-number SystemVerilog model        yes         ``model/sram16x16.sv`` with ``model/sram16x16_params.svh``
March C- self-test controller          yes         ``rtl/march_bist.sv``, routed by the stock flow
Layout of ctrl, the decoder and the    no          ctrl and the decoder are schematics with estimated wire
whole macro                                        loads, and no floorplan of the macro is drawn
LEF abstract                           no
Liberty timing model                   no          use the setup, hold and access figures of this datasheet
=====================================  ==========  ==========================================================

Sources of the figures
----------------------

=================================  ===========================================  ==========================
Figures                            Run                                          Source
=================================  ===========================================  ==========================
Rows, access table, margins,       clean-clone CI of commit 48b7676             as each row says
energy, leakage, model error,      (``.ci/run`` with an empty HOME), on this
controller, flow, wire of the      machine with 8 cores and no other
drawn blocks                       simulation
Access against supply              ``make datasheet-access``, commit a78988b    model and extracted
Pin capacitance                    ``make datasheet-data``, commit 0867780      extracted
Butterfly, write-margin spread     ``make datasheet-data``, commit 0867780      schematic, cell alone
Setup, hold, shortest cycle        ``make timing``, commit 8bbc531, 26,589      extracted
                                   CPU s and 68 minutes
                                   (``doc/input_timing.csv``)
Model parameter sets               ``make model-params`` on the access runs     extracted column and
                                   of the clean-clone CI of commit 48b7676,     replica
                                   and the input timing table
Cell sizing and front              ``make front`` (the sizing page)             schematic
Layout sizes                       ``make layout``                              drawn layout
                                   (``doc/layout_figures.csv``)
Energy per cycle, leakage per bit  ``make datasheet-energy JOBS=2``, commit     extracted column and
at tt, read energy at ss and ff,   6e02019, 1,716 CPU s and 17.6 minutes        replica, ctrl and decoder
idle split                         (``doc/energy.csv`` and                      schematics
                                   ``doc/energy_idle.csv``)
Read energy of both testbenches    ``signoff sim`` as the Power section says,   extracted column and
at a 10 ns cycle                   commit 6e02019, 264 and 305 CPU s            replica, ctrl and decoder
                                                                                schematics
Access against Q load, shortest    ``make datasheet-load`` (its script run      extracted column 15 and
clock to Q                         with ``-j 3``), commit a78988b, 2,224 CPU s  replica, ctrl, decoder and
                                   (``doc/output_load.csv``)                    the cut columns with the
                                                                                drawn wire
=================================  ===========================================  ==========================
