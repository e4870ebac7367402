Input setup, hold and shortest cycle
====================================

The macro samples A[3:0], EN and WE in ctrl's input registers at the rising edge of CLK. D[15:0] is
sampled by the write drivers' data registers inside the column, whose clock (WCLK) is CLK passed through
ctrl's write clock gate, so D is sampled later than the other inputs. EN and WE also feed that clock
gate, whose enable latch closes shortly after CLK rises. This page gives the setup and hold time of each
input and the shortest clock period, all taken on the critical-path level with the drawn column and
replica extracted (capacitance only) and ctrl and decoder as schematics.

Method
------

Each figure comes from a testbench that runs the critical-path level as the access testbench does:
ctrl, decoder, replica, the drawn column and 15 cut columns, every input driven by a
``sky130_fd_sc_hd__inv_2`` from a 100 ps edge, and every Q loaded by a ``sky130_fd_sc_hd__inv_1`` and
5 fF. Row 15 is the only row that the cut columns hold, so the words are chosen on row 15 (all zeros and
all ones) with row 0 as the other address. A wrong word then shows in all 16 bits, and every access that
should not happen would change a word that is read back later.

A correct operation is a read whose Q, sampled at the end of its cycle, equals the expected word with
every bit within 30% of a rail. The testbenches check every read, so a write is judged by reading its row
back. For each input and each edge direction a case is built as follows.

========  ==================================================  ======================================
Input     Setup case (edge before the sampling edge)          Hold case (edge after the sampling edge)
========  ==================================================  ======================================
A         a read and a write to row 15 after row 0, and to    a read and a write whose address then
          row 0 after row 15, with every address bit          changes to the other row; a wrong row
          switching; a wrong row is read or written           is read or written
D         a write of the complement of the stored word,       a write, then D changes to the
          all 16 bits switching                               complement
EN        a write that must happen (EN rises), an idle cycle  an idle cycle that must not write (EN
          that must not write (EN falls, WE high)             rises), a write that must happen
WE        a write after a read (WE rises), a read after a     a read followed by a write (WE rises),
          write (WE falls); a wrong-type access is wrong      a write followed by a read (WE falls)
========  ==================================================  ======================================

Before each case the testbench writes data so that every way of failing is visible. For the EN and WE
cases this includes the data already in the write drivers' registers, so a write that opens the
wordline without a clock of those registers also reads back wrong. A read that no case accounts for
stops the search, because it means the testbench itself is wrong.

The eight cases of a figure run in one testbench, each with its own edge offset (parameters ``a_rise``
to ``we_fall``, in ps after the clock edge at the sources), so one run advances all eight searches.
``benches/input_timing.py`` bisects each offset over a bracket of 2.56 ns in 7 steps, which leaves
20 ps between the last passing and the first failing offset. The figure is measured from the waveform
of the last passing run, pin to pin at 50% of the supply. Setup is the clock edge less the input edge,
and hold is the input edge less the clock edge, both taken as the largest over the pins that switch in
the case (4 address bits or 16 data bits). A negative figure means that the input may change on the
other side of the clock edge. A case whose bracket never showed both a passing and a failing run has no
figure, and the script then exits with an error.

The shortest cycle is bisected on the clock period, in 20 ps steps, with a pattern of writes and reads
that switches every address bit and reads all zeros right before all ones on the same bitlines. A period
passes when every read is correct at the end of its own cycle, which includes read access fitting in
the cycle.

Setup and hold run at a period of 10 ns in fast mode and 15 ns in low mode, well above the extracted
access at the slow corner (2.49 ns and 4.58 ns), so the sampled edges do not depend on the period.

Corners
-------

Setup and the shortest cycle are taken at the slow corner at each mode's lowest supply, and hold at the
fast corner at each mode's top supply.

==============  =======  ======  ======  ========  ====  ==================================
Corner          Process  Supply  Temp.   Res, cap  Mode  Used for
==============  =======  ======  ======  ========  ====  ==================================
ss_cold_fast    ss       1.62 V  -20 C   high      fast  setup, cycle
ss_cold_low     ss       1.35 V  0 C     high      low   setup, cycle
ff_hot_fast     ff       1.98 V  85 C    low       fast  hold
ff_hot_low      ff       1.45 V  70 C    low       low   hold
==============  =======  ======  ======  ========  ====  ==================================

The extracted access is longest cold in both modes (2.49 ns at -20 C and 4.58 ns at 0 C), so the gates
of ctrl and of the write drivers are slowest cold at ss and fastest hot at ff at these supplies. Setup
is therefore taken cold and hold hot. The other temperature end is listed under Not run.

Results
-------

The table below is the worst figure of each kind over the pins and edges, from the run of
``make timing`` (``python3 benches/input_timing.py``) that wrote ``doc/input_timing.csv``. Every figure is
from the critical-path level with the drawn column and replica extracted (capacitance only), nominal
devices, no mismatch. The CSV holds each pin and edge. The CPU time of that run was not recorded.

=================  =========  ===========  ==============================  ==========================
Figure             Fast mode  Low mode     Worst pin and edge              Corner
=================  =========  ===========  ==============================  ==========================
Setup              0.046 ns   0.140 ns     A falling (fast), EN falling    ss, lowest supply, cold
                                           (low)
Hold               0.224 ns   0.355 ns     D falling in both modes         ff, top supply, hot
Shortest cycle     2.78 ns    5.20 ns      write and read pattern          ss, lowest supply, cold
=================  =========  ===========  ==============================  ==========================

D may change up to 0.29 ns (fast) and 0.50 ns (low) after the clock edge and still be written, because
the write drivers sample it on WCLK, which comes through the clock gate after CLK. For the same reason D
must be held longer than the other inputs. The address and the controls are sampled by ctrl's input
registers right at CLK, so their setup and hold are a few tens of picoseconds.

The datasheet quotes these figures as the macro's setup, hold and cycle, and the real-number model checks
its inputs against them. They carry no allowance for mismatch or for the input slope of a user's
driver, which the testbenches fix at 100 ps.

Not run
-------

- Setup and the shortest cycle at the hot end of the slow corner, and hold at the cold end of the fast
  corner. The configuration holds these corners (``ss_hot_fast``, ``ss_hot_low``, ``ff_cold_fast``), and
  ``python3 benches/input_timing.py --corner NAME --keep`` adds one to the table.
- The snfp corners (the configuration holds ``snfp_cold_fast`` and ``snfp_cold_low``), the fnsp corner
  and mismatch samples.
