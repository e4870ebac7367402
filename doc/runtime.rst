Simulation run time
===================

``.ci/run`` installs the pinned Python packages, builds the project, runs the tests and then ``signoff
run`` on the three configurations. The macro's configuration holds 852 runs (each access condition
counted once, though it runs two decks), most of them short: 400 hold and 40 write runs of the cell
alone and 320 read_margin runs of the read path. Its whole-macro runs are checker (10), march (2),
mode_change (3), energy (3), access_macro (2) and leak (1). The whole-macro testbenches hold about
3,600 MOSFETs with 16 extracted columns and the extracted replica, the critical-path testbenches (access,
d_hold, rbl, powerup and powerup_ramp) about 1,700, and the read path level of read_margin about 440.
Each run uses one thread, and ``.ci/run`` and ``make`` set ``signoff run -j`` to the smaller of the cores
present and the whole-macro runs that the free memory holds (2.9 GB each, with 2 GB kept free).

The budget, in the architecture's section "Run-time budget", is 22,000 CPU seconds and 60 minutes of wall
time for a clean-clone CI here with nothing else running, with every row's conditions unchanged and no
tolerance loosened.

Per-testbench cost
------------------

The table gives the clean-clone CI of commit 48b7676 (``HOME=$(mktemp -d) python3 benches/run_cost.py
--csv FILE -- /usr/bin/time -v bash .ci/run``, 8 cores, 23 GB free, ``-j 7``), with no other simulation
on the machine. ``benches/run_cost.py`` reads each ngspice run's CPU time (user and system) and its
resident high-water mark from ``/proc`` four times a second, so a run's CPU is short by at most a quarter of
a second. The runs of the planted faults are counted with their testbench. The access testbench starts
ngspice inside its run folder, so the monitor files its runs under no testbench, and they are counted
here by their deck (``access.sp`` and ``replica_dc.sp``). The flow's figure is its own count, and bist
and the model's reads run in Icarus. The last column is the same testbench in the CI of commit d19a10c
at ``-j 6``.

==============  ======  ==========  ===========  ==========  ============  ==============================
Testbench       Runs    CPU (s)     Per run (s)  Peak (MB)   d19a10c (s)   Runs of the planted faults
                                                             per run       among them
==============  ======  ==========  ===========  ==========  ============  ==============================
checker         10      6,030       603          2,825       497
march           2       2,788       1,394        2,822       1,159
access          52      2,855       54.9         1,426       63.7          10 (the predecoder fault
                                                                           reruns model_fast)
read_margin     320     1,467       4.6          351         3.7
energy          3       839         280          2,820       235
mode_change     3       823         274          2,820       236
powerup         16      609         38.1         1,425       32.7
rbl             8       336         42.0         1,438       28.0
powerup_ramp    3       222         74.0         1,426       67.6
access_macro    2       219         110          2,820       (new)
leak            1       191         191          2,821       120
hold            400     160         0.4          28          0.4
d_hold          2       145         72.5         1,426       (new)
flow            1       126         126          (not read)  130           own count: 96 s of wall time
replica_tap     16      60          3.7          146         2.9           (signoff/replica.toml)
column_rw       3       23          7.6          181         6.0           (signoff/column.toml)
write           80      19          0.2          28          0.2           40 (the write access devices'
                                                                           length fault)
tables          13      128         9.8          265         8.2           ``make tables``
==============  ======  ==========  ===========  ==========  ============  ==============================

An access run is one condition of the access command: the critical path (2,574 s of the 2,855 s) and
the replica's DC point (281 s). The read row deck of the CI of d19a10c is gone, since the critical path's
own reads give the delay terms, and the access rows hold 42 conditions where they held 20. The tests ran
three short ngspice runs of their own and the monitor's own test one, 3 s in all.

The whole CI took 17,412 CPU seconds (user 17,004 s, system 408 s, of ``.ci/run`` and all its children)
and 45.5 minutes of wall time. The ngspice runs above add up to 16,916 s, and the rest, about 500 s, is
the flow (126 s), the build, the tests, the extraction of the drawn blocks, bist, the model's 54 reads in
Icarus and ``signoff`` itself.

The rows of the macro's configuration took 2,387 s (39.8 minutes) of wall time at ``-j 7`` and its three
planted faults 217 s. The rest, about 1.5 minutes, is the packages, the build, the tables, the tests
(522 in 14 s) and the column's and the replica's configurations (their drc 4 s and 5 s, their rows 11 s
and 13 s, as ``signoff`` printed them).

By configuration, in the same run (``benches/run_cost.py`` counts ngspice alone, so the CPU of Magic,
KLayout and netgen in drc, lvs and pex is inside the CI's total but not split out):

======================  ==============================================  ==============================
Configuration           CPU                                             Wall time
======================  ==============================================  ==============================
signoff/column.toml     23 s of ngspice (column_rw, 3 runs), and its    about 20 s
                        drc, lvs, pex and fault
signoff/replica.toml    60 s of ngspice (replica_tap, 16 runs), and     about 20 s
                        its drc, lvs and pex
signoff/sram16x16.toml  16,703 s of ngspice and 126 s of the flow,      2,387 s of rows and 217 s of
                        16,829 s in all                                 faults, 43.4 minutes
======================  ==============================================  ==============================

Against the budget of 22,000 CPU seconds for all configurations together, the three take about 16,910 s;
the rest of the CI's 17,412 s is the build, the tables (128 s of ngspice), the tests, bist, the model's
reads, the layout tools of drc, lvs and pex, and ``signoff`` itself.

The rows' phase is bound by CPU rather than by its longest run: its runs took about 16,000 CPU seconds,
which over seven jobs is about 2,290 s, and march's 1,394 s run fits inside it.

Against the budget
------------------

The CI of 48b7676 meets the budget: 17,412 CPU seconds against 22,000 and 45.5 minutes against 60. The
whole-macro testbenches, whose decks and netlist are those of the CI of d19a10c, took more CPU a run
(checker 21%, march 20%, energy 19%, mode_change 16% and leak 59%), as did read_margin (24%), while the
cell-alone hold and write runs took the same. That CI ran at ``-j 6`` and this one at ``-j 7``, because
``.ci/run`` found 23 GB free rather than 22 GB, and a seventh run side by side slows every run that reads
the kit's model cards (the section "Where the time goes"); how much of the rise is the seventh job and
how much the machine was not measured. The design added about 1,300 CPU seconds: 22 access conditions
at the rows' new supplies and temperatures, less the read row deck (about 940 s in all), access_macro
(219 s) and d_hold (145 s).

==========  ===========  ==========  ==================================================================
CI          CPU (s)      Wall (min)  Notes
==========  ===========  ==========  ==================================================================
b16371b     25,691       69.3        ``-j 7``, model testbench, 16 powerup runs; other load not recorded
a3b0246     28,704       97.9        ``-j 6``, the same testbenches as b16371b; other load not measured
7e9cf91     13,004       50.1        other simulations for its last 25 minutes, leak run killed; no
                                     mode_change, powerup_ramp or low-mode powerup rows yet
d19a10c     13,672       41.9        ``-j 6``, no other simulation
48b7676     17,412       45.5        ``-j 7``, no other simulation; 42 access conditions, access_macro
                                     and d_hold
==========  ===========  ==========  ==================================================================

A clean-clone CI of commit 6951d86 (the same circuits and testbenches as d19a10c, with one test's input
file typed out in the test), was run from a folder beside the project's shared documents with
``/usr/bin/time`` alone, so its runs are not split by testbench. It exited 0 with the same figures in
every row it printed, SIGNOFF PASS for the column and the replica, and took 11,009 CPU seconds (user
10,704 s, system 305 s) and 33.7 minutes at ``-j 6`` (rows 1,736 s, faults 206 s), 19% less CPU than the
CI of d19a10c on the same machine a few hours earlier, with nothing else running in either; what made
the difference was not measured.

Between the CIs of b16371b and d19a10c the design changed (the column and sense stage redrawn for read
energy) and the machines differed, so the fall is not all the levers' doing. hold and write, whose decks
hold the cell alone, took 0.4 s and 0.2 s a run against 0.8 s and 0.6 s in the CI of b16371b, so the
machine ran these runs two to three times as fast, about the factor that the architecture gives between
machines of this kind. The comparisons below that decide a lever were each measured side by side in one
run.

On 2 cores
----------

A clean-clone CI of commit b8c8baa (the code of d19a10c with a failure note added) was run on two of the
machine's eight cores, under ``taskset -c 0,1``, so that ``nproc`` gave 2 and ``.ci/run`` chose ``-j 2``,
with an empty HOME and ``benches/run_cost.py`` as above. Nothing else ran on the machine except, in its
first minutes, the set-up run below on the other six cores. It exited 0 with the same figure in every row
as the CI of d19a10c (their ``values.csv`` files match), and took 12,333 CPU seconds (user 12,068 s,
system 265 s) and 107.8 minutes of wall time: 12 minutes inside CI's hard limit of 2 hours. The rows of
the macro's configuration took 5,969 s (99.5 minutes) and its faults 360 s.

==============  ======  ===================  ===================
Testbench       Runs    Per run (s), -j 2    Per run (s), -j 6
==============  ======  ===================  ===================
checker         10      473                  497
march           2       1,188                1,159
access          30      47.3                 63.7
read_margin     320     3.2                  3.7
energy          3       195                  235
mode_change     3       193                  236
powerup         16      26.1                 32.7
powerup_ramp    3       42.5                 67.6
leak            1       79                   120
flow            1       128 (129 s wall)     130 (96 s wall)
==============  ======  ===================  ===================

With two runs at a time checker and march, the longest runs, cost about what they cost with six (5% less
and 2% more), and the other runs 14% to 37% less, so the CPU total fell by 10%. The wall time is then about
the CPU over two cores (12,333 / 2 s is 103 minutes) plus the build, the tests and the tails of the last
runs.

The 2-hour limit therefore holds on 2 cores of this machine, with 12 minutes to spare, but not on a
machine that runs these decks as slowly as the machine of the CI of b16371b, which the cell-alone runs
above put at two to three times slower: there the same CI would take about 3.6 to 5.4 hours on 2 cores.
That is an estimate from this run and the factor, not a run. The whole-macro runs hold 8,347 of the
12,333 CPU seconds (checker 4,730, march 2,375, energy 585, mode_change 578 and leak 79); what would cut
them further changes what the testbenches cover (the locked rows' corners, a coarser extraction) or the
kit's model cards, as the sections below explain.

A 2-core CI of commit 48b7676 was not run. Two estimates bound it. The 2-core CI of b8c8baa plus the
design's added 1,300 CPU seconds gives about 13,600 s, or about 118 minutes with the build and the tails.
This CI's 17,412 s less the 10% that two runs at a time saved above gives about 15,700 s, or about 135
minutes. The 2-hour limit on 2 cores therefore holds only if the machine runs these decks as fast as it
ran the CI of b8c8baa, and the whole-macro runs, about half of the CPU, are where it would have to be won.

Set-up from the README's commands
---------------------------------

On commit b8c8baa (the code of d19a10c with a failure note added), a clean clone was built with a
virtual environment of ``python3 -m venv`` on PATH, which holds only pip 23.2.1 and setuptools 65.5.0,
and an empty HOME. ``make build tables`` found the four pins missing (numpy 2.4.6, gdstk 1.0.3,
matplotlib 3.11.2 and pytest 9.2.0), installed them from PyPI and ended with exit code 0 in 1 minute
21 s; ``make check`` then found every pin in place and passed 495 tests in 11 s. Both ran on six of the
eight cores while the CI on 2 cores ran on the other two. The whole ``make``, which adds ``signoff run``,
was not run this way; ``.ci/run`` runs the same ``make deps`` step before it builds.

Levers of this stage
--------------------

Each lever below keeps every row's conditions, as the architecture's section "Run-time budget" asks, and
no tolerance (reltol, abstol, vntol, trtol, the largest step) was loosened on any testbench.

- **The transistor access runs once.** The access testbench (``model/characterise.py``) runs the
  critical path at each condition of the access rows and prints both ``t_access_ns`` and
  ``model_error_pct``, so the model testbench, which ran the same critical path again at the same 20
  conditions (2,773 s in the CI of b16371b), is gone. The predecoder fault still fails model_fast.
- **powerup conditions chosen by case.** The CI of b16371b ran 16 powerup runs at 61 s each: RD set with
  the replica bitline low and SAE either low or high at each of the five corners, and each of the eight
  states of RD, SAE and the replica bitline at tt (the two states that both rows hold at tt run once).
  The state with SAE high at power-up was dropped at the corners other than tt, because SAE's first fall
  clears RD as every read's SAE fall does, and checker runs that fall at every corner; it still runs at
  tt among the eight states. The state that no SAE edge clears (RD set, SAE low, the replica bitline low)
  stays at every corner. The conditions that add a case of their own came with the power-up and
  MODE-change work: powerup_low_slow at ss (the slowest precharge of the bitlines and the replica bitline
  from 0 V) and snfp (the weakest cell against the replica, the hardest write), both at 1.35 V and 0 C;
  powerup_low_fast at ff (the leakiest array) and fnsp (the slow PMOS precharge and keeper against the
  fastest replica), both at 1.45 V and 70 C; powerup_ramp at tt, ss and ff, because no other condition
  starts from a supply ramp with no initial state; and mode_change at tt (27 C), ss (0 C) and ff (70 C),
  because no other testbench changes MODE and VDD with words stored. powerup again has 16 runs in the CI
  of d19a10c (12 in fast mode, 4 in low-voltage mode), beside powerup_ramp's 3 and mode_change's 3. No
  locked row's conditions changed.
- **Device bypass, not taken.** See the pairs below.
- **The tolerance-dependent read traced, no tolerance loosened.** checker at tt in fast mode at
  ``reltol=3e-3`` reads without error on the present macro, and the failure note on read timing that moves
  with the solver's tolerance records its trace against the default run and a run at ``reltol=1e-4``
  (341 s, 496 s and 1,159 s of CPU). The shifts are numerical, so no testbench's tolerance changed.

Device bypass pairs
~~~~~~~~~~~~~~~~~~~

``make equivalence OPTION=bypass=1`` (``benches/equivalence.py``) ran checker and march at tt in both modes
(1.8 V in fast mode, 1.4 V in low-voltage mode, 27 C) on commit 7e9cf91, each pair side by side from two
copies of the project, one with ``.options bypass=1`` and one as it is. A pair is equivalent when both read
the same bits, every Q and SAE crossing lies within 10 ps and every figure that the testbench prints lies
within 1% (``benches/compare_waves.py``, the rule of finding G6 in "Design review findings"). The CPU time is that of each
``signoff sim`` call, its extraction included.

=========================  ===========  ==========  ===============  ===================================
Pair                       Default (s)  Bypass (s)  Equivalent       Largest difference
=========================  ===========  ==========  ===============  ===================================
checker, fast mode         489          407         no               Q's crossings differ in number, from
                                                                     the output latches' levels at the
                                                                     operating point; SAE 27.9 ps at
                                                                     97.4 ns
checker, low-voltage mode  511          412         yes              4.8 ps
march, fast mode           1,126        915         no               Q's crossings differ in number; SAE
                                                                     58.1 ps at 771.7 ns
march, low-voltage mode    1,135        930         no               SAE 232.6 ps at 974.5 ns
=========================  ===========  ==========  ===============  ===================================

Bypass saves 17% to 19% of a run, but three of the four pairs miss the rule, and it is taken only where
every pair meets it, so no testbench takes it. Taken on checker and march, it would have saved about
1,300 of this CI's 13,672 CPU seconds.

Earlier levers
--------------

These levers were taken or tried before the CI of b16371b, each measured on the machine of that CI, and
they stand:

- checker, march and access run at the datasheet's rated cycle, 5 ns in fast mode and 10 ns in low
  mode, where they ran at 10 ns and 15 ns. checker at ss in fast mode took 804 s against 958 s (16%
  less), and access at ss, 1.62 V and -20 C 72 s against 93 s (23% less), both with other runs on the
  machine. The access figure moved by 3 ps (2.4905 ns against 2.4935 ns) and 0.2 ps in low mode. checker
  reads without a bit error at the rated cycle at every corner of the CI run.
- access reads the critical row right after a read of its complement, with the data set at power-up,
  where it first wrote both rows: two cycles fewer, with the same figure at ss, 1.62 V and -20 C.
- rbl sets its data at power-up, where it wrote 16 words first: 32 s against 73 s a run in a
  measurement before the CI of b16371b. Its figure rose by 9 mV (663 mV against 654 mV at ff, 1.62 V and 85 C).
  The read cycles that it measures are the same, and the cause of the 9 mV was not traced.
- read_margin's latch setup sweep runs 10 steps of 0.8 ns (fast mode) and 1.2 ns (low mode) in place of
  16 steps of 1 ns and 1.6 ns, which set the length of its transient. On 40 samples at ss, 1.62 V,
  -20 C a run took 11.0 s against 16.9 s, and at snfp, 1.35 V, 70 C 9.1 s against 11.9 s, with the
  rows' means 1.3 ps and 2.5 ps lower. The read margin page gives the comparison and the rules that the
  shorter sweep keeps. The sweep's lead steps were later widened (50 ps and 80 ps, with steps of 1.1 ns
  and 1.5 ns) so that the slowest latch's setup is bracketed in every sample, as the failure note on the
  latch setup sweep records.

Levers that were tried then and not taken:

- Looser tolerances. checker at tt, 1.8 V on the first macro's schematic with ``reltol=3e-3
  vntol=1e-5`` read two words wrong (16 bit errors, reads of words 6 and 12 returned all ones), and its
  Q waveforms differ from the default run by up to 1.95 V. On the present macro the same run reads
  without error, and the failure note on read timing that moves with the solver's tolerance traces its
  edges against the default run and a run at ``reltol=1e-4``: the shifts are numerical, and every
  testbench keeps the default tolerances.
- A larger largest step. checker at tt, 1.8 V (extracted column and replica) with a 1 ns largest step
  took 548 s against 551 s with 0.5 ns, and its Q waveforms moved by up to 406 mV at an edge, so the
  step is not what sets the run time.
- Gear integration (``.options method=gear``). checker at tt, 1.8 V (extracted) took 659 s against
  551 s with the default trapezoidal rule, on a machine loaded by a CI run, and its Q waveforms differ
  from the default run's by up to 1.01 V at an edge.
- A 12 ns low-mode cycle alone. checker at ss and snfp, 1.35 V and 0 C (extracted) still read without
  error at 12 ns, but took 521 s against 549 s at 15 ns, 5% less. The rated cycles above replaced it.
- Device bypass (``.options bypass=1``), first measured under a rule of 20 mV on the Q waveforms that
  the rule of the bypass pairs above replaced. checker at tt, 1.8 V (extracted, 5 ns cycle, four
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

Where the time goes
-------------------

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
