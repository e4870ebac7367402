Simulation run time
===================

``signoff run signoff/sram16x16.toml`` holds about 560 ngspice runs, most of them short. The whole-macro
testbenches (march, checker, energy and leak) hold about 3,600 MOSFETs, and the critical-path testbenches
(access, rbl and powerup) about 1,700. The figures below were measured with ``signoff sim`` on this
machine (8 cores, 23 GB), each run on one thread, with up to seven runs sharing the machine, so CPU time
and wall time of a run are nearly equal.

Per-testbench cost
------------------

===========  ==============================  ==================  ==============  ==========
Testbench    Run measured                    Wall time (s)       Peak memory     Runs in CI
===========  ==============================  ==================  ==============  ==========
march        tt, 1.8 V, fast mode            1507                2.88 GB         2
march        tt, 1.4 V, low mode             1770                2.88 GB         (above)
checker      tt, 1.8 V, fast mode            715                 2.88 GB         10
energy       tt, 1.8 V                       271                 2.87 GB         1
leak         ff, 1.45 V, 70 C                412                 2.87 GB         1
access       tt, 1.8 V                       92                  1.45 GB         20
rbl          fnsp, 1.45 V, 70 C, low mode    200                 1.46 GB         8
powerup      ss and fnsp, 16 states          42 each             1.45 GB         40
hold         one sample                      about 3             small           400
write        one sample                      about 3             small           40 (and 40 under the fault)
read_margin  one sample, either mode         about 5             362 MB          320
===========  ==============================  ==================  ==============  ==========

The march runs above started from initial conditions (``uic``) with a 0.5 ns largest step. The committed
march and checker testbenches start from the operating point instead (see below), and checker takes a
0.5 ns largest step where the measured run took 0.25 ns.

Parallel runs
-------------

A whole-macro run peaks at 2.88 GB, so six of them take 17.3 GB and seven would take 20.2 GB. CI and
``make`` therefore run ``signoff run -j 6``, which keeps every mix of runs under 20 GB.

Solver and start-up choices
---------------------------

Three settings decide the run time, and each was measured on the energy testbench at tt.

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
and 1 ns in leak. Edges are resolved by the truncation-error control and the breakpoints of the input
sources, but the access figure still depends on the largest step: at ss, 1.62 V and -20 C it reads
2.70 ns with 0.05 ns and 2.86 ns with 0.1 ns (access testbench, schematic), so access keeps the finer step.

``.ci/run`` on a clean clone took 3,419 s of wall time with ``-j 6``, of which 3,303 s were the spec
group of ``signoff run`` (3,328 s in all with the 0.1 ns step in access). The march runs start first and
set the length of the run.
