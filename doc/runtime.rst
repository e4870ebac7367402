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

The table gives the clean-clone CI run of commit b16371b (``HOME=$(mktemp -d) bash .ci/run`` under
``/usr/bin/time``, 8 cores, ``-j 7``) beside the CI run of commit 624790a on the same kind of machine and
the earlier record of commit 673fb7a. A run's time is taken from its deck to its log (for the model
testbench, from its command to its log), and with at most seven runs on eight cores the CPU time of a
run equals its wall time within a few percent. The flow's figure is its own CPU count.

===========  =====  ==========  ===========  ============  ============  ================================
Testbench    Runs   Total (s)   Per run (s)  Per run (s),  Per run (s),  Change of the testbench since
                                             624790a       673fb7a       673fb7a
===========  =====  ==========  ===========  ============  ============  ================================
checker      10     9,146       915          924           489           rated cycle (5 ns, 10 ns)
march        2      4,302       2,151        2,153         1,193         rated cycle
read_margin  320    3,299       10.3         13.7          4.2           setup sweep of 10 steps
                                                                         (b16371b)
model        20     2,773       139          133                         new
access       20     1,505       75           75            54            rated cycle, two cycles fewer
powerup      16     982         61           56            20            none
energy       1      393         393          417           187           none
rbl          8      421         53           51            73            data set at power-up
leak         1      399         399          404           81            none
hold         400    333         0.8          0.9           0.4           none
flow         1      296         296          296                         new
write        40     22          0.6          0.7           0.3           none
bist         1      under 5                                              new
===========  =====  ==========  ===========  ============  ============  ================================

The three planted faults of the macro's configuration took 544 s of wall time at ``-j 2`` (469 s in
the CI of 624790a; the predecoder fault reruns model_fast at its 10 conditions).

By configuration, in the same run:

======================  ==========================================================================
Configuration           Cost
======================  ==========================================================================
signoff/column.toml     about 35 s of wall time for all its checks (drc, lvs, pex, its row and its
                        fault)
signoff/replica.toml    about 37 s of wall time for all its checks
signoff/sram16x16.toml  23,871 CPU seconds in the testbenches above, and 544 s of wall time for its
                        three faults at ``-j 2``
======================  ==========================================================================

The rest of the CI's 25,691 CPU seconds, about 1,800 s, is the faults' runs, the build, the tests and
the extraction of the drawn blocks. The whole CI took 25,691 CPU seconds (user and system time of
``.ci/run`` and all its children) and 69.3 minutes of wall time. read_margin's shorter sweep saved
1,085 s, and the other testbenches, whose decks did not change, took from 6% less (energy) to 10%
more (powerup) than in the CI of 624790a, which took 26,349 CPU seconds and 70.1 minutes. A CI of commit c09c184, with the same
testbenches as 624790a, took 25,761 CPU seconds and 68.3 minutes.

A later clean-clone CI, of commit a3b0246 (the same testbenches and decks as b16371b), was run from a
folder beside the project's shared documents, so that ``signoff run`` also compared the locked limits
(lock passed). It exited 0 with the same figures in every row, took 28,704 CPU seconds (user 28,126 s,
system 578 s) and 97.9 minutes, and ran with ``-j 6`` because 22 GB were free. Its runs were slower:
checker 1,239 s a run, march 3,186 s, access 93 s, read_margin 12.1 s and model 138 s, and the
testbenches' runs, from deck or command to log, with the flow's own count, add up to about 30,000 s, more than the CI's CPU time, so its runs
spent part of their time waiting for a processor. What else the machine ran then was not measured.
Its faults took 654 s of wall time.

Against the budget
------------------

The budget is 12,000 CPU seconds with the model testbench and the flow, and 40 minutes of wall time
here. The CI of b16371b misses both: 25,691 CPU seconds, 2.1 times the budget, and 69.3 minutes, and
the CI of a3b0246 took 28,704 CPU seconds and 97.9 minutes.

The machine of these runs is slower than the one of the earlier record, and its runs slow each other
down. Every testbench whose deck did not change took 2.2 to 5 times as long a run in the CI of 624790a:
read_margin 13.7 s against 4.2 s, powerup 56 s against 20 s, energy 417 s against 187 s, hold 0.9 s
against 0.4 s and leak 404 s against 81 s. The machine reports an AMD EPYC at 2.0 GHz. checker at tt,
1.8 V and 27 C (fast mode, 5 ns cycle, extracted column and replica) took:

=========================================================  ==============
Runs on the machine at the same time                       checker at tt
=========================================================  ==============
alone (``signoff sim ... checker --corner tt``)             650 s
two whole-macro runs side by side (tt and ss, fast mode)   756 s (ss 765 s)
four side by side (tt, ss, ff and snfp, fast mode)         739 to 780 s
the CI, seven runs at a time                               945 s
=========================================================  ==============

The two-run figures come from the decks of the CI of b16371b, run again with ngspice after that CI
had ended. Contention therefore costs about 16% of a whole-macro run with two at a time and about 45%
with seven, which fits the memory traffic of the model copies described after the levers below. The same testbench took 551 s at
the 10 ns cycle in a measurement on the earlier machine, and the 5 ns cycle saves about 16%.

If the factor of 2.2 of the unchanged testbenches held for all of them, the CI would take about
12,000 CPU seconds on the earlier machine. That estimate was not measured, and the budget is not shown
to be met by these runs.

On a 2-core machine as fast as this one the CI would not end inside its hard limit of 2 hours. With
two runs at a time, the whole-macro runs (14,240 s in the CI of b16371b) would take about 756 / 915 of
their CI time, about 11,800 s, and the rest about what it took in the CI, so the CI would need about
23,300 CPU seconds, or about 3.2 hours on 2 cores. This is an estimate from the table above and the
two-run measurement; no CI was run on 2 cores.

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
- read_margin's latch setup sweep runs 10 steps of 0.8 ns (fast mode) and 1.2 ns (low mode) in place of
  16 steps of 1 ns and 1.6 ns, which set the length of its transient. On 40 samples at ss, 1.62 V,
  -20 C a run took 11.0 s against 16.9 s, and at snfp, 1.35 V, 70 C 9.1 s against 11.9 s, with the
  rows' means 1.3 ps and 2.5 ps lower. The read margin page gives the comparison and the rules that the
  shorter sweep keeps.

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
- Device bypass (``.options bypass=1``). checker at tt, 1.8 V (extracted, 5 ns cycle, four
  whole-macro runs side by side) took 772 s against 913 s, with 5,488 time points and 27,424 iterations against 5,479 and
  27,373: bypass only skips device evaluations. It read without a bit error and gave the
  same wl_glitch figure (39.0 mV), but its Q waveforms differ from the default run's by up to 47.9 mV
  (q1 at 322.1 ns, on an edge), more than the 20 mV that a looser setting of a functional testbench must
  hold, so it is not taken.
- A looser truncation-error tolerance (``trtol=20`` against the default 7). The same checker run took
  635 s (3,366 time points against 5,479), and 542 s together with bypass. It read without a bit error,
  but wl_glitch fell from 39.0 mV to 26.8 mV, because the wordline glitch is a short pulse that the
  coarser time points cut, and the Q waveforms differ by up to 1.42 V on an edge (q1 at 331.9 ns).
  A setting that lowers a row's figure is not taken.

Where a whole-macro run spends its time, from ngspice's ``rusage`` on checker at tt, 1.8 V, cut to 12
cycles (60 ns), on a machine that ran only a 30 s read_margin run beside it: reading and expanding the netlist with the kit's models takes 27.4 s
(17.7 s of it the expansion of subcircuits and parameters), and the transient 94.9 s, of which 72.2 s
(76%) is the evaluation of the devices, 10.6 s the LU factorisation and 2.4 s the solution. The run
took 846 time points (109 of them rejected) and 3,984 Newton iterations, 4.7 a point, and each
iteration's evaluation of about 3,600 MOSFETs took 18 ms, about 5 us a device. Its resident memory
peaked at 2.89 GB. With four such runs side by side the same transient took 115 s, and the evaluation
21.8 ms an iteration, which fits a run whose cost is memory traffic rather than arithmetic, but this
was not measured with a profiler.

The memory comes from the kit's model files as the sign-off header includes them: the binned model cards
of ``sky130_fd_pr__nfet_01v8`` (48 bins) sit inside its subcircuit, and ngspice expands a subcircuit's
models with each instance. An operating point of 10 such transistors peaked at 28 MB and took 0.4 s, and
one of 400 at 330 MB and 2.2 s, about 0.76 MB and 4.5 ms of set-up for each instance (same header and
``.spiceinit`` as the testbenches; 331 MB with ``ngbehavior=hsa`` and 418 MB with neither setting). The
3,600 MOSFETs of a whole-macro run therefore hold about 2.7 GB, and if each device's evaluation reads
its own copy of its model, no two devices share it in the cache; that last step is an inference from
the memory figures, not a measurement. The project does not replace the kit's models, so this cost
stays.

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
