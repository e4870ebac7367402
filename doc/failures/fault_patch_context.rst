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
