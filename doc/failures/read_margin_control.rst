Read-margin measurement failures
================================

Three faults of the read_margin testbench's control section were met while it was built.

- ``let captured = q_setup < $half`` ran as a file redirection, because ngspice treats ``<`` and ``>``
  outside ``if`` as redirections. Comparisons are now made in ``if`` lines only.
- A first version found the latch's setup time by bisection, with ``alterparam``, ``reset`` and a new
  transient for each step. Each transient opens a new plot, so the search lost its vectors, and the
  twelve reloads took 27 s a run. The setup latch is now stepped through 16 leads in the same transient
  as the read, which takes about 5 s.
- Under mismatch, three of four samples failed because a latch output settled at -0.2 mV and the check
  for a failed measure took any negative value as a failure. The failure value of a voltage measure is
  now -10 V.
