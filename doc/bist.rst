March C- self-test controller
=============================

The self-test controller (``rtl/march_bist.sv``, module ``march_bist``) runs March C- over the macro's 16
words of 16 bits. It drives EN, WE, A and D of the macro from its own clock, reads Q, and reports the result
on ``done`` and ``fail``. Each cycle carries one operation, so a run of 160 operations ends with ``done``
161 rising edges after the edge that samples ``start``. The data backgrounds are the all-zeros and all-ones
words (w0 writes 16'h0000, w1 writes 16'hFFFF).

Ports
-----

=========  =========  =====  ==========================================================================
Port       Direction  Width  Function
=========  =========  =====  ==========================================================================
clk        input      1      clock of the controller and the macro (10 ns in fast mode)
reset_n    input      1      asynchronous reset, active low
start      input      1      starts a run when high at a rising edge while idle or finished
done       output     1      asserted at the end of a run, cleared by the next start or by reset
fail       output     1      asserted at the first read that returns a wrong word and held to the end of
                             the run, cleared by the next start or by reset
sram_en    output     1      to the macro's EN
sram_we    output     1      to the macro's WE
sram_a     output     4      to the macro's A[3:0]
sram_d     output     16     to the macro's D[15:0]
sram_q     input      16     from the macro's Q[15:0]
=========  =========  =====  ==========================================================================

You must tie the macro's MODE pin yourself. The controller does not drive it.

Reset
-----

The reset is asynchronous and active low, so every output is 0 while ``reset_n`` is low, whatever the clock
and ``start`` do. Assert it before the first clock edge, because the macro must see EN low at its first edge
after power-up and the controller's outputs are unknown until reset. Release it away from the rising edge of
``clk`` with ``start`` low. The release is not synchronised inside the controller.

After reset the controller is idle with EN low, so the clock edges that pass before the first ``start`` are
the idle cycle that the macro needs after power-up.

Clocking against the macro
--------------------------

The macro and the controller share one clock. The sequencer and the compare stage are clocked on the rising
edge. EN, WE, A and D come from registers on the falling edge, so they change half a period away from the
rising edge at which the macro samples them, on both sides. The macro's Q changes only an access time after
the edge that starts a read, and the controller compares it at the next rising edge.

===============================  ====================================  ===============================
Path                             Margin at a 10 ns clock               Against
===============================  ====================================  ===============================
EN, WE, A, D setup at the macro  5 ns less the registers' clock to Q   the macro's setup time
EN, WE, A, D hold at the macro   5 ns plus the registers' clock to Q   the macro's hold time
Q setup at the compare register  10 ns less the access time            the register's setup time
Q hold at the compare register   the macro's access time               the register's hold time
===============================  ====================================  ===============================

Paths from the rising-edge registers to the falling-edge registers have half a period. The stock flow times
the controller alone and does not see the macro.

March elements
--------------

=========  =========  ==========  ==========
Element    Order      Operations  Cycles
=========  =========  ==========  ==========
M0         up         w0          16
M1         up         r0, w1      32
M2         up         r1, w0      32
M3         down       r0, w1      32
M4         down       r1, w0      32
M5         up         r0          16
=========  =========  ==========  ==========

Each read is compared against the word that the element expects. An unknown Q makes ``fail`` unknown in
simulation rather than leaving it low, so a model that returns X never passes.

Testbench
---------

The testbench (``benches/bist/march_bist_tb.sv``) holds the controller and the macro's real-number model
(``model/sram16x16.sv``) at VDD 1.8 V in fast mode (MODE at 1) with a 10 ns clock. The controller's outputs
reach the model 1 ns late, a round figure for clock to output and wire. The model's read terms are the
fast-mode timing budget of the sram16x16 architecture (section "Timing budget"), not measurements: 1.6 ns from CLK to the
wordline, a bitline term of 0.6 ns at 1.62 V (0.78 ns at 1.8 V), 0.4 ns for the replica's tap and 0.5 ns
from SAE to Q, so a read takes 3.28 ns. Setup 0.5 ns, hold 0.3 ns and a 10 ns cycle are the testbench's own
assumptions.

The testbench forces faults into the model's storage (``u_macro.memory``) 1 ns after each rising edge, after
a write and before the next read. The controller is never changed for a fault.

========================================  ==========================================  ========
Run                                       Fault in the model's storage                fail
========================================  ==========================================  ========
good model                                none                                        0
word 15 bit 3 stuck at 0                  bit held at 0                               1
word 15 bit 12 stuck at 1                 bit held at 1                               1
word 2 bit 7 rising inverts word 11       aggressor below the victim, inversion       1
word 13 bit 0 falling sets word 4         aggressor above the victim, sets it to 1    1
word 6 bit 10 rising clears word 7 bit 5  aggressor below the victim, sets it to 0    1
word 9 bit 15 falling inverts word 8      aggressor above the victim, inversion       1
========================================  ==========================================  ========

The stuck bits are placed in word 15, the last word, so that an address count that stops one short is caught.
Each run counts one failure for each of these checks that does not hold:

- ``done`` is asserted within 170 cycles of the start edge,
- ``fail`` has the value in the table,
- the macro samples exactly the 160 operations of March C- in order, with the right address and data,
- the controller's outputs are 0 or 1 in every cycle of the run,
- EN is low after ``done``.

The reset test asserts reset with ``start`` unknown, first before the clock runs and then in the middle of a
run and after each run. It checks every output bit (``done``, ``fail``, EN, WE, A and D) at the assertion,
two cycles into reset, right after the release, and one and four cycles later. Each bit that is not 0 or 1
counts as one ``reset_unknowns``, and an output that is known but not idle counts as a failure. EN must
also be high fifty cycles into the interrupted run.

Running
-------

Run the testbench from the project's root::

    python3 benches/bist/run_bist.py

It synthesises the controller with Yosys (``read_slang``, ``synth -top march_bist`` and ``check -assert``),
compiles the testbench with Icarus (``iverilog -g2012``) and runs it. Every error that the model prints (a
setup, hold or cycle violation, an access before the idle cycle) adds one failure. It prints
``failures = N`` and ``reset_unknowns = N``, and exits non-zero without them when a tool is missing, a step
fails or the testbench does not print its result.

=========================  ========================  =============================
Run                        failures                  reset_unknowns
=========================  ========================  =============================
controller as committed    0                         0
bist_short_count fault     9                         0
=========================  ========================  =============================

With the fault patch ``tests/faults/bist_short_count.patch`` applied to a copy, the ascending elements stop
at word 14. The macro then sees 154 operations instead of 160 in every run, and in the run on the good model
``fail`` is unknown and the outputs are unknown in 80 cycles, because word 15 is read before it is written.

Synthesis
---------

``synth -top march_bist`` gives 123 generic cells, 23 of them registers (7 on the falling edge). Mapped to
the sky130_fd_sc_hd typical library by ``dfflibmap`` and ``abc`` alone, the controller has 99 cells and
1,051 um2 of cell area. These counts come from Yosys, not from the stock flow.
The placed and routed controller, with its slack at the slow and fast corners, is described in
"Self-test controller through the stock flow".
