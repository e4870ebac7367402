Planted fault no longer applied after the cell changed
======================================================

The first clean-clone CI run with the picked cell (point 20 of the front) failed its faults check: the
patch of the access-length fault did not apply, because its context lines still held the sizes and
comments of the earlier cell (point 12). signoff counts a patch that does not apply as a check that
cannot run, so the run ended in SIGNOFF FAIL although every row that was not pending passed.

The patch was written again against the picked cell, with the write access devices at L = 1.5 um in
place of 0.17 um. Applied to a copy, it takes the write margin's mean to 70.6 mV at snfp, 1.35 V and
0 C (``signoff sim signoff/sram16x16.toml write --corner snfp --samples 40`` on the patched copy),
under the 140 mV of write_margin_mean, so the row catches it.

A fault patch against a generated or picked netlist has to be written again whenever that netlist
changes, and a new pick must be followed by a run of the faults check.

Faults after the cell picked by read-bitline energy
---------------------------------------------------

With the read stack redrawn and point 5 of the front picked, two of the planted faults had to be written again.

- The bitline contact fault now removes the mcon of the write bitlines' contacts and of the RBL contact stack on
  the shared VSS edge, since the RBL contact moved there.
- The access-length fault at L = 1.5 um (for the write access devices' 0.18 um) left write_margin_mean at
  184.7 mV, with a sigma of 19.2 mV, at snfp, 1.35 V and 0 C. Only the goal (108 mV against 140 mV) saw it, and a
  goal can't catch a fault. The patch now makes the decimal-point slip of the present length, L = 1.8 um, which
  takes the mean to 134.3 mV, under the row's 140 mV.
- The predecoder fault still moves model_fast past its limit, but only just: 10.7% at snfp, 1.62 V and -20 C,
  and 5.8 to 9.3% at the other nine conditions. SAE now follows the data bitline by more than half a nanosecond
  at ss, so most of the late predecode line is hidden, and the model's own error fell to 1.3 to 2.1%.

An invalid ``fails`` key (a goal) also left signoff's clean run of the faults without items, so it ran the whole
specification at one job and timed out after 60 minutes.
