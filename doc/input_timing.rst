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
5 fF. Each cut column carries the drawn column's extracted capacitors on the nets it keeps, with the
coupling between them, so WCLK carries the load of sixteen drawn columns as on the macro (the model page
describes the level). Row 15 is the only row that the cut columns hold, so the words are chosen on row
15 (all zeros and all ones) with row 0 as the other address. A wrong word then shows in all 16 bits,
and every access that should not happen would change a word that is read back later.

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
20 ps between the last passing and the first failing offset. The margin is measured from the waveform
of the last passing run, pin to pin at 50% of the supply. Setup is the clock edge less the input edge,
and hold is the input edge less the clock edge, both taken as the largest over the pins that switch in
the case (4 address bits or 16 data bits). The figure is that margin plus one step (20 ps), because near
the edge the write drivers' registers resolve slowly: a testbench with another history of the other
inputs, repeating the last passing edge of D's hold, wrote a bit wrong. The CSV gives with each figure
the edge at the sources that puts the input at it (``offset_ps``). A negative figure means that the
input may change on the other side of the clock edge. A case whose bracket never showed both a passing
and a failing run has no figure, and the script then exits with an error.

The shortest cycle is bisected on the clock period, in 20 ps steps, with a pattern of writes and reads
that switches every address bit and reads all zeros right before all ones on the same bitlines. A period
passes when every read is correct at the end of its own cycle, which includes read access fitting in
the cycle. The figure is the last passing period plus one step.

Setup and hold run at a period of 10 ns in both modes, well above the extracted access at the slow
corner (2.81 ns in fast mode and 4.96 ns in low-voltage mode), so the sampled edges do not depend on the
period. Every read of the deck is checked, so a period too short for the low-voltage mode's access would
show as a wrong read.

Each case starts from words written just before it at the normal timing, so that no case relies on a
word that another case writes; the failure note on input timing cases convicted by each other gives the
reason. Before it runs, the deck script plays the plan on an ideal memory with each test edge missed in
every way it can be, alone and in pairs, and refuses a plan whose reads do not convict exactly the cases
missed.

Corners
-------

Setup and hold are taken at both ends of each mode: the slow end (ss, the mode's lowest supply, cold)
and the fast end (ff, the mode's top supply, hot). A, EN and WE are sampled by ctrl's input registers at
CLK, whose setup is longest at the slow end and hold longest at the fast end. D is sampled on WCLK, whose
lag behind CLK is longest at the slow end, so D's hold is longest at the slow end and its setup at the
fast end. Either end can therefore set a figure, and the table takes the worst of both. The shortest
cycle is taken at the slow end only, where the read access and the precharge are longest.

==============  =======  ======  ======  ========  ====  ==================================
Corner          Process  Supply  Temp.   Res, cap  Mode  Used for
==============  =======  ======  ======  ========  ====  ==================================
ss_cold_fast    ss       1.62 V  -20 C   high      fast  setup, hold, cycle
ff_hot_fast     ff       1.98 V  85 C    low       fast  setup, hold
ss_cold_low     ss       1.35 V  0 C     high      low   setup, hold, cycle
ff_hot_low      ff       1.45 V  70 C    low       low   setup, hold
==============  =======  ======  ======  ========  ====  ==================================

The extracted access is longest cold at ss in both modes (2.81 ns at -20 C and 4.96 ns at 0 C, the
access rows of the sign-off run), so the gates of ctrl and of the write drivers are slowest at the cold
end of ss and fastest at the hot end of ff at these supplies. The other temperature end of each corner
is listed under Not run.

Results
-------

The tables below come from the run of ``make timing`` (``python3 benches/input_timing.py --figure cycle
--figure setup --figure hold --out build/timing -j 10``) on commit 8bbc531 that wrote
``doc/input_timing.csv``: 73 ngspice runs, 26,589 CPU seconds (user and system time under
``/usr/bin/time``) and 68 minutes of wall time on 8 cores, beside other simulations for its first half.
Every case of every condition was bracketed, with a passing and a failing run 20 ps apart. Every figure
is from the critical-path level with the drawn column and replica extracted (capacitance only), nominal
devices and no mismatch, and includes the step of guard. The CSV holds each pin, edge and condition, and
one summary row for each group of pins.

Fast mode (1.62 to 1.98 V):

=========  ==========  ===================================  ==========  ===================================
Pins       Setup       Set by                               Hold        Set by
=========  ==========  ===================================  ==========  ===================================
A[3:0]     0.043 ns    A falling, ss, 1.62 V, -20 C         0.058 ns    A rising, ff, 1.98 V, 85 C
EN, WE     0.052 ns    EN and WE rising, ss, 1.62 V, -20 C  0.052 ns    EN and WE rising, ff, 1.98 V, 85 C
D[15:0]    -0.180 ns   D rising, ff, 1.98 V, 85 C           0.417 ns    D falling, ss, 1.62 V, -20 C
=========  ==========  ===================================  ==========  ===================================

Low-voltage mode (1.35 to 1.45 V):

=========  ==========  ===================================  ==========  ===================================
Pins       Setup       Set by                               Hold        Set by
=========  ==========  ===================================  ==========  ===================================
A[3:0]     0.050 ns    A falling, ss, 1.35 V, 0 C           0.058 ns    A rising, ff, 1.45 V, 70 C
EN, WE     0.081 ns    EN and WE rising, ss, 1.35 V, 0 C    0.050 ns    EN and WE rising, ff, 1.45 V, 70 C
D[15:0]    -0.294 ns   D rising, ff, 1.45 V, 70 C           0.734 ns    D falling, ss, 1.35 V, 0 C
=========  ==========  ===================================  ==========  ===================================

============================  =========  ===========  ===============================================
Figure                        Fast mode  Low mode     Set by
============================  =========  ===========  ===============================================
Setup, worst of all pins      0.052 ns   0.081 ns     EN and WE rising at the slow end
Hold, worst of all pins       0.417 ns   0.734 ns     D falling at the slow end
Shortest cycle                3.20 ns    5.80 ns      write and read pattern, slow end
============================  =========  ===========  ===============================================

A negative setup means that the input may change after the clock edge and still be taken. D must
therefore be stable from 0.180 ns to 0.417 ns after CLK in fast mode and from 0.294 ns to 0.734 ns after
CLK in low-voltage mode, the worst of both ends. At one end alone the window is narrower: at ss, 1.62 V,
-20 C D may change up to 0.309 ns after CLK and must hold until 0.417 ns, and at ff, 1.98 V, 85 C it must
arrive by 0.180 ns and hold until 0.244 ns. The address and the controls are sampled by ctrl's input
registers right at CLK, so their setup and hold are a few tens of picoseconds at both ends.

The sign-off rows d_hold_fast and d_hold_low hold D's figure: at ss, at each mode's lowest supply and
cold, a write of all ones and one of all zeros each have D switched to its complement exactly the
documented hold after CLK at the pins, and both words must read back right. The same deck with the
whole macro (16 extracted columns) in place of the critical-path level also wrote every bit right at
0.417 ns and 0.734 ns, in a run on commit 0866262 outside CI.

The real-number model checks every input against the worst of all pins in the mode it runs in
(``T_SETUP_*_NS`` and ``T_HOLD_*_NS`` of its parameter sets, taken from the summary rows of pin ``all``),
which is stricter than each pin's own figure. The datasheet quotes the tables above. No figure carries an
allowance for mismatch or for an input slope other than the testbenches' 100 ps.

Not run
-------

- Setup and hold at the hot end of the slow corner and the cold end of the fast corner. The
  configuration holds ``ss_hot_fast``, ``ss_hot_low`` and ``ff_cold_fast``, and ``python3
  benches/input_timing.py --corner NAME --keep`` adds one to the table.
- The shortest cycle at the fast end.
- The snfp corners (the configuration holds ``snfp_cold_fast`` and ``snfp_cold_low``), the fnsp corner
  and mismatch samples.
