Simulation run time
===================

``.ci/run`` builds the project, runs the tests and then ``signoff run`` on the three configurations. The
macro's configuration holds about 830 ngspice runs. The whole-macro testbenches (march, checker, energy
and leak) hold about 3,600 MOSFETs with 16 extracted columns and the extracted replica, the critical-path
testbenches (access, rbl and powerup) about 1,700, and the read path level of read_margin about 440. Each
run uses one thread, and ``.ci/run`` and ``make`` set ``signoff run -j`` to the smaller of the cores
present and the whole-macro runs that the free memory holds (2.9 GB each, with 2 GB kept free).

Per-testbench cost
------------------

The table gives the clean-clone CI run of commit 624790a (``HOME=$(mktemp -d) bash .ci/run`` under
``/usr/bin/time``, 8 cores, ``-j 7``) beside the earlier record of commit 673fb7a. A run's time is taken
from its deck to its log, and with at most seven runs on eight cores the CPU time of a run equals its
wall time within a few percent. The flow's figure is its own CPU count.

===========  ==========  ==============  ==============  ===================  =================================
Testbench    Runs        Total (s)       Per run (s)     Per run, 673fb7a     Change of the testbench since
===========  ==========  ==============  ==============  ===================  =================================
checker      10          9,242           924             489                  rated cycle (5 ns, 10 ns)
march        2           4,306           2,153           1,193                rated cycle
read_margin  320         4,384           13.7            4.2                  none
model        20          2,663           133                                  new
access       20          1,503           75              54                   rated cycle, two cycles fewer
powerup      16          895             56              20                   none
energy       1           417             417             187                  none
rbl          8           405             51              73                   data set at power-up
leak         1           404             404             81                   none
hold         400         347             0.9             0.4                  none
flow         1           296             296                                  new
write        40          28              0.7             0.3                  none
bist         1           under 5                                              new
===========  ==========  ==============  ==============  ===================  =================================

The three planted faults of the macro's configuration took 469 s of wall time at ``-j 2`` (the
predecoder fault reruns model_fast at its 10 conditions).

By configuration, in the same run:

======================  ==========================================================================
Configuration           Cost
======================  ==========================================================================
signoff/column.toml     28 s of wall time for all its checks (drc, lvs, pex, its row and its fault)
signoff/replica.toml    31 s of wall time for all its checks
signoff/sram16x16.toml  24,890 CPU seconds in the testbenches above, and 469 s of wall time for its
                        three faults at ``-j 2``
======================  ==========================================================================

The rest of the CI's 26,349 CPU seconds, about 1,460 s, is the faults' runs, the build, the tests and
the extraction of the drawn blocks. The whole CI took 26,349 CPU seconds (user
and system time of ``.ci/run`` and all its children) and 70.1 minutes of wall time. A second clean-clone CI, of commit
c09c184 (the same testbenches, with the model testbench's log reading shared), printed the same figures
and took 25,761 CPU seconds and 68.3 minutes.

Against the budget
------------------

The budget is 12,000 CPU seconds with the model testbench and the flow, and 40 minutes of wall time
here. This run misses both, by a factor of about 2.2 in CPU time.

The machine of this run is slower than the one of the earlier record, and its runs slow each other
down. Every testbench whose deck did not change took 2.2 to 5 times as long a run: read_margin 13.7 s
against 4.2 s, powerup 56 s against 20 s, energy 417 s against 187 s, hold 0.9 s against 0.4 s and leak
404 s against 81 s. The machine reports an AMD EPYC at 2.0 GHz. checker at tt, 1.8 V and 27 C took
650 s alone on the quiet machine (``signoff sim ... checker --corner tt``) against 943 s in the CI with
six other whole-macro runs beside it, so about a third of each whole-macro run's CPU time in the CI went
to contention between the runs. Four checker runs side by side (tt, ss, ff and snfp, fast mode, 1.8 V, 27 C)
took 739 to 780 s each, so the loss grows with the number of whole-macro runs at a time. Memory
bandwidth is the likely cause (2.9 GB a run), but it was not measured. The same testbench took 551 s at the 10 ns cycle in a measurement on the earlier machine, and
the 5 ns cycle saves about 16%.

If the factor of 2.2 of the unchanged testbenches held for all of them, the CI would take about
12,000 CPU seconds on the earlier machine. That estimate was not measured, and the budget is not shown
to be met by this run. On a 2-core machine as slow as this one, if two runs at a time lost nothing to
contention, the simulations would still take about 26,349 / 1.45 / 2 s, or 2.5 hours, beyond CI's hard
limit of 2 hours.

The levers of this stage, each measured on this machine:

- checker, march and access run at the datasheet's rated cycle, 5 ns in fast mode and 10 ns in low
  mode, where they ran at 10 ns and 15 ns. checker at ss in fast mode took 804 s against 958 s (16%
  less), and access at ss, 1.62 V and -20 C 72 s against 93 s (23% less), both with other runs on the
  machine. The access figure moved by 3 ps (2.4905 ns against 2.4935 ns) and 0.2 ps in low mode. checker
  reads without a bit error at the rated cycle at every corner of the CI run.
- access reads the critical row right after a read of its complement, with the data set at power-up,
  where it first wrote both rows: two cycles fewer, with the same figure at ss, 1.62 V and -20 C.
- rbl sets its data at power-up, where it wrote 16 words first: 32 s against 73 s a run in a
  measurement before this CI. Its figure rose by 9 mV (663 mV against 654 mV at ff, 1.62 V and 85 C).
  The read cycles that it measures are the same, and the cause of the 9 mV was not traced.
- The model testbench's block testbenches take about half of its run (replica DC 16 s and read row
  36 s of 111 s at ss, 1.62 V and -20 C), and the rest is the access testbench, which the rows need
  as the transistors' figure.

Levers that were tried and not taken:

- Looser tolerances. checker at tt, 1.8 V on the first macro's schematic with ``reltol=3e-3
  vntol=1e-5`` read two words wrong (16 bit errors, reads of words 6 and 12 returned all ones), and its
  Q waveforms differ from the default run by up to 1.95 V. The cause was not analysed, and every
  testbench keeps the default tolerances.
- A larger largest step. checker at tt, 1.8 V (extracted column and replica) with a 1 ns largest step
  took 548 s against 551 s with 0.5 ns, and its Q waveforms moved by up to 406 mV at an edge, so the
  step is not what sets the run time.
- Gear integration (``.options method=gear``). checker at tt, 1.8 V (extracted) took 659 s against
  551 s with the default trapezoidal rule, on a machine loaded by a CI run, and its Q waveforms differ
  from the default run's by up to 1.01 V at an edge.
- A 12 ns low-mode cycle alone. checker at ss and snfp, 1.35 V and 0 C (extracted) still read without
  error at 12 ns, but took 521 s against 549 s at 15 ns, 5% less. The rated cycles above replaced it.

What is left would change what the testbenches cover: fewer corners of checker and march (their rows
are locked), fewer mismatch samples (read_margin's 40 are the row's), or an extraction with fewer
coupling capacitors, which signoff does not offer.

Solver and start-up choices
---------------------------

Three settings decide the run time, and each was measured on the energy testbench at tt on the first
macro.

- ngspice's HSPICE-compatible parsing (``set ngbehavior=hs``) loads the PDK's binned devices about 4.5
  times faster (1,600 devices: 56.6 s by default, 12.4 s with it). The hold figure at tt, 1.35 V and 0 C
  is the same 580.56 mV both ways.
- KLU takes 48 to 77 ms a time point on the whole macro against 164 ms with the default sparse solver.
- An operating point with ``.ic`` on all 512 cell nodes took 213 s (sparse) and 333 s (KLU). Without
  ``.ic`` it takes under 10 s. The whole-macro testbenches therefore start from the operating point and
  write every word before they read it, and only leak keeps ``.ic``, because it needs the all-zeros data
  with the clock stopped. Starting from initial conditions (``uic``) is as fast, but one whole-macro run
  stopped there with a time step too small at 1.2 ns, so it is kept only for the critical-path testbenches,
  whose runs all completed.

The largest step is 0.05 ns in access, 0.1 ns in rbl, powerup and energy, 0.5 ns in march and checker,
1 ns in leak, and 20 ps (fast mode) or 40 ps (low mode) in read_margin. Edges are resolved by the
truncation-error control and the breakpoints of the input sources, but the access figure still depends
on the largest step: at ss, 1.62 V and -20 C it read 2.70 ns with 0.05 ns and 2.86 ns with 0.1 ns (access
testbench, schematic, first macro), so access keeps the finer step.
