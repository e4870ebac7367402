Latch setup sweep too short for the new latch
=============================================

The read_margin testbench takes the latch's setup time from a second sense stage whose bitline falls a growing
lead before its SAE falls, in 10 steps. Its rule asked the longest lead to be twice the latch's setup time at the
sources of the bitline and SAE. With the compact sense stage the latch's setup at ss, 1.35 V and 0 C grew to 190
to 261 ps over the 40 samples, and in the clean-clone CI of commit 9018119 one sample (sample 24) did not capture
even at the longest lead: 360 ps at the sources were 227 ps at SO and SAE, because the second stage's SO follows
its bitline about 135 ps late. The run stopped without a figure, so read_margin_low, its sigma, its goal and
read_margin_bit_errors_low had no value.

The rule now asks the longest lead to be twice the worst setup seen plus SO's delay (100 ps and 135 ps), and the
steps are 50 ps and 80 ps, with steps of 1.1 ns and 1.5 ns so that the latch still has 250 ps to recover before
the longest lead. The coarser steps can only raise a sample's setup figure, by less than one step, so the margin
they give is conservative.

The new sweep was run at all eight read_margin conditions, 40 samples each, extracted column and replica, with
``signoff sim signoff/sram16x16.toml read_margin --corner ss|snfp --at mode=... --at vdd=... --at temp=...
--samples 40 -j 2``. Every sample was bracketed and read_margin_bit_errors was 0 in each. The worst setup seen
was 165.1 ps in fast mode (ss, 1.62 V, 85 C) and 288.3 ps in low mode (ss, 1.35 V, 0 C), against 149 ps and
261 ps with the old steps, which fits the coarser steps; the rule's constants now hold these figures (166 ps and
289 ps), and the longest leads, 450 ps and 720 ps, still meet it.
