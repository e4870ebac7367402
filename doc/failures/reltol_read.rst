Read timing that moves with the solver's tolerance
==================================================

On the first macro (schematic column), checker at tt, 1.8 V with ``reltol=3e-3 vntol=1e-5`` read words 6
and 12 as all ones, and the cause was not traced then. A read whose result depends on the tolerance may hide
a real race, such as SAE_REQ still high at the start of a read because the replica bitline has not recovered.

Runs
----

checker at tt, 1.8 V, 27 C, fast mode, on the present macro (extracted column and replica), was run three
times from copies of the project that differ only in one ``.options`` line, each saving RD, PRE_B, RWL_REP,
the replica bitline, SAE_REQ, WR and every column's read bitline, SO and LAT beside the testbench's own
vectors (Q, the wordlines and SAE): the default tolerance (reltol 1e-3), ``reltol=3e-3`` and
``reltol=1e-4``. The default and 1e-4 runs ran side by side (``benches/equivalence.py --option reltol=1e-4
--bench checker --mode fast --save ...``), and the 3e-3 run ran after them from the same script's functions.
The runs were compared with ``benches/compare_waves.py``, and the crossings of RD, SAE_REQ and the replica
bitline were listed with its crossing function by a short script that was not committed.

=======================  =============  ==============  ==============
Figure                   reltol 3e-3    default 1e-3    reltol 1e-4
=======================  =============  ==============  ==============
bit errors               0              0               0
wl_glitch_mv             62.3           53.4            54.6
CPU time of the run      341 s          496 s           1,159 s
RD rise after the start  0.86 to 1.03   0.87 to 0.95    0.84 to 0.86
of its cycle, 12 reads   ns             ns              ns
=======================  =============  ==============  ==============

No run reads a bit wrong, so the failure of the first macro does not recur on the present one. Against
the 1e-4 run, the default run's crossings of RD, SAE, SAE_REQ, the bitlines, SO and LAT move by up to 150 ps
(SAE at 142.5 ns) and the 3e-3 run's by up to 340 ps (SAE_REQ at 258.2 ns, against the default run). Even
the write path, which no read feeds, moves: WR's crossings shift by 76 ps (default against 1e-4) and
83 ps (3e-3 against default) from 15.8 ns on. In the default run RD rises alternately 0.88 and 0.95 ns after
the start of its 5 ns cycle, in the 1e-4 run 0.837 and 0.862 ns, so most of the default run's alternation is
integration error of the whole-macro transient with its 0.5 ns largest step.

Race or numerics
----------------

At every rise of RD after the first, SAE_REQ had been low for at least 2.503 ns (default), 2.467 ns (3e-3)
and 2.635 ns (1e-4), and the replica bitline high for at least 2.974 ns, 2.933 ns and 3.092 ns. A read
therefore never starts with SAE_REQ high or the replica bitline low, in any of the three runs, and the
tolerance moves these leads by less than 0.2 ns of about 2.5 ns. The shifts are numerical: the same edges
move with the tolerance in both directions, on the write path too, and the bits stay right. No real race
was found, so no circuit changes and no project row is added.

The access rows use their own testbench with a 0.05 ns largest step. At its worst corner of each mode
(ss, 1.62 V, -20 C and ss, 1.35 V, 0 C, extracted column and replica), ``reltol=1e-4`` gave 2.6322 ns
against 2.6587 ns by default (1.0% less) and 4.6724 ns against 4.6843 ns (0.25% less), run side by side
from two copies of the project. The default figures are the later ones, so the locked rows are judged on
the slower figure.

What stays
----------

Every testbench keeps its default tolerances, because a looser one moves the figures (wl_glitch by 17%)
and a tighter one would cost 2.3 times the CPU of checker. checker and march are functional testbenches
whose bits, not their edge times, are the rows; the edge times of the datasheet come from the access
testbench. ``make equivalence OPTION=reltol=1e-4`` repeats the comparison on checker and march.
