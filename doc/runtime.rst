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

The table gives the clean-clone CI run of commit 673fb7a (``HOME=$(mktemp -d) bash .ci/run`` under
``/usr/bin/time``, 8 cores, ``-j 7``). A run's time is taken from its deck to its log, and with at most
seven runs on eight cores the CPU time of a run equals its wall time within a few percent. Memory is the
peak of one run, measured with ``/usr/bin/time`` on single runs.

===========  ==========  ==============  ==============  ==============
Testbench    Runs        Total (s)       Per run (s)     Peak memory
===========  ==========  ==============  ==============  ==============
checker      10          4,894           489             2.9 GB
march        2           2,386           1,193           2.9 GB
read_margin  320         1,344           4.2             0.36 GB
access       20          1,073           54              1.5 GB
rbl          8           580             73              1.5 GB
powerup      16          321             20              1.5 GB
energy       1           187             187             2.9 GB
hold         400         166             0.4             small
leak         1           81              81              2.9 GB
write        40          13              0.3             small
column       3 + checks  about 30                        small
replica      8 + checks  about 64                        small
===========  ==========  ==============  ==============  ==============

The simulations add up to 11,045 s. The whole CI took 11,349 CPU seconds (user and system time of
``.ci/run`` and all its children) and 32.4 minutes of wall time here (one more checker run shared the machine for 11 of them). An earlier CI run of the same
circuits, on a machine that other simulations shared, took 13,008 CPU seconds and 37.3 minutes, so the
figures move by about 15% with the load of the machine. A third run on commit 9a167ba, whose netlists and
drawn polygons equal those of 673fb7a, took 11,559 CPU seconds and 33.0 minutes with nothing else on the
machine.

Against the budget
------------------

The budget for this stage is 11,000 CPU seconds and 35 minutes here. The run meets the wall time and
exceeds the CPU budget by 350 to 560 s (3 to 5%) in the two runs on a quiet machine. On a 2-core
machine the simulations take about 5,500 s in two streams plus about 5 minutes of building and tests,
about 97 minutes, inside CI's hard limit of 2 hours. The two additions of this stage cost about as much
as the levers saved.

- The extracted column and replica make a whole-macro run 18 to 32% slower (checker took about
  415 s a run on the first macro's schematic with estimated wires, and 489 to 546 s extracted). Magic's
  extraction adds about 580 coupling capacitors a column, and the time goes into the extra time points
  at the edges.
- read_margin's 320 runs cost 1,344 s, most of it the loading of the models (about 4 s a run).
- The power-up row now takes the state that no SAE edge clears (RD set, replica bitline low) at every
  corner and all eight states at tt only, 16 runs where it took 40 (about 700 s saved). Every state
  had passed at every corner on the first macro.
- The low-mode cycle is 15 ns where it was 25 ns, the rated cycle that checker now shows at every corner.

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
- A 12 ns low-mode cycle. checker at ss and snfp, 1.35 V and 0 C (extracted) still reads without error
  at 12 ns, but takes 521 s against 549 s at 15 ns, 5% less, so the cycle stays at 15 ns.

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
