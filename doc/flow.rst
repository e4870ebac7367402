Self-test controller through the stock flow
===========================================

The March C- self-test controller (module ``march_bist``) is synthesised, placed and routed alone by the
stock OpenROAD flow (ORFS) on the sky130_fd_sc_hd library. The macro is not in the layout. Its pins are
port constraints of the controller, so the flow times the controller's side of every path to the macro.

.. image:: bist_layout.png

The picture shows the routed layout (``6_final.gds``) of the flow, drawn by ``flow/plot_layout.py`` in
KLayout.

Running the flow
----------------

Run the flow from the project's root::

    make flow

This runs ``python3 flow/run_flow.py --out build/flow`` and then redraws ``doc/bist_layout.png`` from the
routed GDS. The script calls the flow's Makefile with ``flow/config.mk``, empties its work folder first,
and prints three figures:

====================  ======  ====================================================================
Figure                Unit    Source
====================  ======  ====================================================================
route_violations      count   violations left by the detailed router (``5_2_route.json``)
setup_slack_ns        ns      worst setup slack over the slow and fast corners
hold_slack_ns         ns      worst hold slack over the slow and fast corners
====================  ======  ====================================================================

NUM_CORES is the number of cores that the process may use, at most 2, unless you give ``--cores``. In
sign-off the bench ``flow`` runs the script without arguments, and the work folder is then ``flow`` under
the bench's own run folder (``$SIGNOFF_DIR``). The rows flow_violations, flow_setup_slack and
flow_hold_slack hold these figures to the specification's limits.

The script exits non-zero and prints no figure when the flow fails, when ``6_final.odb`` or
``6_final.gds`` is missing, or when a report is missing or cannot be parsed. It also fails when a corner
has no constrained path, or when the flow's own worst slack differs from the worst of the per-corner
report by more than 5 ps.

Configuration
-------------

=====================  ===============================  ==================================================
Setting                Value                            Reason
=====================  ===============================  ==================================================
PLATFORM               sky130hd
SYNTH_HDL_FRONTEND     slang                            the RTL is SystemVerilog (``read_slang``)
CORNERS                slow fast                        the stock flow repairs only one corner otherwise
SLOW_LIB_FILES         ss_100C_1v60                     the kit's slow view nearest the fast mode's
                                                        lowest supply of 1.62 V
FAST_LIB_FILES         ff_n40C_1v95                     the kit's fast view nearest the fast mode's top
                                                        supply of 1.98 V
CORE_UTILIZATION       40%
PLACE_DENSITY          0.60
HOLD_SLACK_MARGIN      0.1 ns                           keeps a hold margin for the parasitics that are
                                                        extracted after routing
SETUP_SLACK_MARGIN     0.2 ns                           the same for setup
POST_FINAL_REPORT_TCL  ``flow/corner_slack.tcl``        writes each corner's worst setup and hold slack
=====================  ===============================  ==================================================

The flow's own metrics give only the worst slack over all corners, so ``flow/corner_slack.tcl`` writes
``6_corner_slack.rpt`` after the final report, with one line for each corner and check.

Constraints
-----------

``flow/constraint.sdc`` holds one clock and the port budgets. Every port delay is counted from the rising
edge of ``clk``.

===============================  ======================  ==================================================
Constraint                       Value                   Reason
===============================  ======================  ==================================================
Clock ``clk``                    10 ns                   the cycle of the controller and the macro in fast
                                                         mode
Clock uncertainty                0.1 ns
Timing derate                    0.95 early, 1.05 late   the specification's 5% derate
Input drive                      sky130_fd_sc_hd__buf_2
Output load                      10 fF
``reset_n``, ``start``           2.0 ns max, 0 min       input budget for the logic outside
``sram_q``                       4.5 ns max, 0 min       the specification's fast-mode access limit, and no
                                                         minimum, because the macro gives no minimum
                                                         access time
``sram_en``, ``sram_we``,        0.5 ns max, -0.5 ns     the macro's setup and hold, with room for the
``sram_a``, ``sram_d``           min                     wires to the macro
``done``, ``fail``               2.0 ns max, 0 min       output budget for the logic outside
===============================  ======================  ==================================================

The macro's setup and hold of 0.5 ns and 0.5 ns bound the extracted fast-mode figures in "Input setup,
hold and shortest cycle", the worst over its slow and fast ends (0.052 ns setup, and 0.417 ns hold of D
at ss, 1.62 V, -20 C).

Note that the port delays count from the clock's source while the registers see the clock tree's latency
(up to 0.48 ns at the slow corner). Hold repair therefore places six delay cells
(``sky130_fd_sc_hd__dlygate4sd3_1``), two on ``reset_n``, one each on ``start`` and ``sram_q[11]`` and
two in the logic ahead of the ``fail`` register. Three of them lie on the worst setup path.

Results
-------

The figures below come from one run of ``/usr/bin/time -v python3 flow/run_flow.py --out build/flow
--cores 2`` on 24 December 2026 on this machine (8-core AMD EPYC, 23 GB), at commit eeee6a6. They are
read from the stock flow's routed layout, timed in the flow's final report with parasitics that OpenRCX
extracted from the routing, so they are extracted-layout figures. The sign-off bench, run the same day
with ``signoff sim signoff/sram16x16.toml flow -j 2``, printed the same three figures, and all three rows
were met. A third run by ``make flow`` gave the same figures again and redrew an identical picture.

=================================  ======================================================
Figure                             Value
=================================  ======================================================
Standard cells, without fill       212 (23 registers, 50 repair buffers, 44 tap cells)
Cell area                          1,817 um2
Core area                          3,128 um2
Utilisation                        58.1%
Route violations                   0
=================================  ======================================================

======  ===============================  ====================  ===================
Corner  Library                          Worst setup slack     Worst hold slack
======  ===============================  ====================  ===================
slow    sky130_fd_sc_hd__ss_100C_1v60    0.501 ns              0.803 ns
fast    sky130_fd_sc_hd__ff_n40C_1v95    2.326 ns              0.197 ns
======  ===============================  ====================  ===================

The worst setup path runs from ``sram_q[11]`` through the compare logic to the ``fail`` register at the
slow corner. The worst hold path runs between two state registers at the fast corner.

The run took 283 s of CPU (265 s user and 18 s system, with its child processes) and 204 s of wall time
on 2 cores. The largest process peaked at 0.6 GB (631,036 kB resident). The sign-off bench took 277 s of
CPU and 198 s of wall time.

With the macro's hold at 0.5 ns, ``make flow`` on commit 2cf226a gave no route violation, 0.501 ns of
setup slack (slow) and 0.197 ns of hold slack (fast), the figures of the table above. The worst hold
path is between two state registers, so every path to the macro's inputs has at least that slack.

Not run
-------

- The controller's layout has no sign-off configuration of its own, so no DRC, LVS or timing of
  ``signoff`` was run on it. The rows read the flow's own figures.
- The flow's ``make lvs`` was not run, because it fails as installed.
- No DRC of the GDS was run beyond the detailed router's own check.
- The typical library and the low-voltage mode were not timed. The controller runs at 10 ns in fast
  mode only.
- The routed netlist was not simulated. The testbench around the model runs on the RTL.
- The controller and the macro were not placed and timed together.
