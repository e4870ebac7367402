Run-cost monitor stopped by a run on its way out
================================================

``benches/run_cost.py`` reads ``/proc/PID/status`` of every ngspice run four times a second and took an
exited run's figures only once its state read Z (waiting to be reaped). In the clean-clone CI of commit
b61830d, about 22 minutes in, one reading found an ngspice run that had already released its memory but
was still running its exit: its status held a State line and no Vm line at all. The peak reading raised
"no VmHWM line" and the monitor stopped with exit code 1. The CI under it kept running, but its per-run
figures were lost, so that CI was stopped and run again.

A run is now on its way out when its state reads Z or X, or when its status holds no Vm line at all. It then
keeps the CPU count of the reading and the peak of its last reading while it held its memory, or none, which
the CSV writes as "not read" and the summary counts, never as zero. A status that has Vm lines but no VmHWM
still fails as garbled. ``tests/test_run_cost.py`` holds the three exiting states, the garbled one, and a
run without a peak in both orders of the summary.
