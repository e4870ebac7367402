Read margin under mismatch
==========================

The output latch of a sense stage closes when SAE falls, so the sense output (SO) of the cell being
read must have reached the latch input a setup time before that edge. The replica times SAE, and the
second timing rule of the replica ("Timing rules" in the replica note) asks that the mean less 4 sigma
of the lead of SO over SAE's fall is at least the latch's simulated setup time at the same corner. The
read_margin testbench measures that lead under mismatch of every device, replica included, and counts in
each sample whether the latch holds the cell's value after SAE falls.

Testbench
---------

The testbench runs the read path level (``cells/read_path.spice``, written by ``cells/make_levels.py``):

- one column (the column level, 16 cells, read_sense and write_driver), with row 15, the row farthest
  from the sense stage, selected and storing 0, and the other 15 rows storing 1,
- the replica column with its mode-selected tap,
- two wordline drivers of the decoder (``dec_wl``), one for the critical row and one for the replica row,
- the read timing of ctrl (``ctrl_read``: the RD register on CLKD, the RD and PRE_B drivers, the SAE gate
  and its clear), fed from CLKDB through ctrl's own CLKD inverter.

Kit inverters (``sky130_fd_sc_hd__inv_2``) drive CLKDB, the read enable, the predecoded lines of the
critical row and MODE with 100 ps source edges. The other 15 columns and rows are estimated loads on RD,
RWL, PRE_B, SAE and CLKD, computed by ``cells/make_levels.py`` from the gate sizes of the cells that
they stand for, as in the critical path level. The testbench holds 440 MOSFETs, against about
1,700 at the critical path level. Because it instantiates ``ctrl_read`` and ``dec_wl`` rather than
ctrl and the decoder, ``signoff`` names only bitcell8t, read_sense, write_driver, the replica and the
kit inverters as its cells, and the other two blocks come in through the level's own includes.

In the same transient a second read_sense stage measures the latch's setup time. Its bitline and SAE are
driven by kit inverters through 10 steps (50 ps apart in fast mode and 80 ps in low mode, so the longest
lead is 450 ps and 720 ps), in which the bitline falls a growing lead before SAE falls. A step lasts
1.1 ns in fast mode and 1.5 ns in low mode; SAE falls at half the step and rises again with the bitline
at 0.85 of it. A step captures when Q is low 0.3 of a step period (330 ps and 450 ps) after SAE's fall.
The steps were widened after one sample's latch did not capture at the old longest lead (see the note on
the setup sweep's reach under doc/failures). Going down from the longest lead, the setup time is the lead at SO and SAE of the last step
that captures before the first one that misses. The run fails, and prints no figure, when no step misses,
when the longest lead does not capture, or when any edge is missing.

The lead times only the first rise of SO, so it can't see a sense output that falls back below the
latch's threshold before SAE falls. The testbench therefore also reads the value that the output latch of
the critical column holds. The cell stores 0, so the latch must hold LAT (``xpath.xcol.xsense_lat``) high
and drive Q of the read path low. Both are read 1.6 ns (fast mode) or 2.4 ns (low mode) after SAE's 50%
fall, and the sample counts one bit error when LAT is below half the supply or Q is above it. The
precharge starts only after SAE has fallen, and the read comes after it has pulled SO back below 10% of
the supply, so a latch that failed to close is counted as well. With nominal devices SO was below 10% at
most 1.15 ns (fast) and 1.92 ns (low) after SAE's fall, both at ss, over the eight conditions of the rows
(``signoff sim signoff/sram16x16.toml read_margin --samples 0`` at each condition, extracted column and
replica, with a copy of each deck that also wrote out SO, LAT, Q and PRE_B). CLKD rises once in the run,
so nothing opens the latch again, and the read comes about 3 ns (fast) and 4 ns (low) before the end of
the transient at the slowest condition. The run fails, and prints no figure, when LAT or Q can't be read
at that time.

The testbench prints, for each sample:

===========  ==============================================================================
Figure       Meaning
===========  ==============================================================================
lead_ps      SAE at 50% falling, less SO of the critical column at 50% rising
setup_ps     setup time of the second latch, as above
margin_ps    lead_ps less setup_ps
bit_errors   1 when the critical column's latch does not hold LAT high and Q low after SAE
             falls, as above, and 0 when it does
===========  ==============================================================================

Each sample's setup is taken on a latch with its own mismatch draw, so the spread of margin_ps holds
the spread of the setup time as well as that of the lead. The rows therefore judge margin_ps, which is
a little stricter than comparing the lead with a nominal setup time.

The measurement in the control section is tested by ``tests/test_read_margin.py`` on ideal waveforms
with known edges. For the held value these are a right read, an SO that falls back before SAE falls, a
latch that resolves just after SAE's fall, a latch that stays open and follows SO down, a change after
the read, LAT and Q that disagree, and a missing node, SAE fall or read time, which must fail the run.

Rows
----

The rows read_margin_fast and read_margin_low take the mean of margin_ps over 40 samples, and
read_margin_fast_sigma and read_margin_low_sigma its sigma, at ss and snfp and both temperature ends of
each mode. The goals read_margin_fast_4sigma_ps and read_margin_low_4sigma_ps take the lowest mean less
four times the highest sigma, and must be at least 0. The sigma rows carry the bound that the goal and
a lead inside the access limit imply (4.5 ns and 12 ns over four).

The rows read_margin_bit_errors_fast and read_margin_bit_errors_low take bit_errors at the same corners
and conditions, with a limit of 0 and no statistic, so each of the 40 samples must hold the right value.

Results
-------

The figures below come from the schematic, with ``signoff sim signoff/sram16x16.toml read_margin
--corner ss,snfp --at mode=1 --at vdd=1.62 --at temp=-20,85 --samples 40`` and the same at
``mode=0``, ``vdd=1.35`` and ``temp=0,70``. Each condition holds 40 samples.

====================  ==========  =========  ==========  =========  ============  ===========
Condition             Lead mean   Lead       Lead mean   Setup      Margin mean   Margin mean
                      (ps)        sigma      - 4 sigma   mean (ps)  (ps)          - 4 sigma
====================  ==========  =========  ==========  =========  ============  ===========
ss 1.62 V -20 C       1643.3      31.7       1516.4      88.6       1554.6        1430.6
ss 1.62 V 85 C        1587.8      29.0       1471.9      89.7       1498.2        1387.6
snfp 1.62 V -20 C     1316.8      25.5       1214.6      77.0       1239.8        1139.9
snfp 1.62 V 85 C      1329.6      24.0       1233.6      81.6       1248.0        1155.3
ss 1.35 V 0 C         3107.1      83.4       2773.6      157.5      2949.6        2630.9
ss 1.35 V 70 C        2697.5      61.5       2451.6      143.2      2554.4        2321.9
snfp 1.35 V 0 C       2310.6      56.7       2083.9      133.5      2177.0        1964.6
snfp 1.35 V 70 C      2155.6      48.5       1961.4      125.7      2029.9        1834.7
====================  ==========  =========  ==========  =========  ============  ===========

Fast mode is at 1.62 V, low mode at 1.35 V. The goals come to 1,116 ps in fast mode (1,239.8 ps less
four times 31.0 ps) and 1,711 ps in low mode (2,029.9 ps less four times 79.7 ps), against at least 0.
The setup times have a sigma of 6 to 25 ps, which includes the steps of 25 ps and 40 ps. The nominal
setup time at ss, 1.62 V and -20 C is 87.7 ps, against 88 ps from the read_sense unit testbench.

The lead is long because it holds both the replica's lead of SAE's rise over the sense output and the
whole SAE pulse, which ctrl's clear loop sets. Its sigma is 24 to 32 ps in fast mode and 48 to 83 ps in
low mode.

With the drawn column and replica
---------------------------------

The clean-clone CI run (``signoff run signoff/sram16x16.toml``) simulates the extracted column and
replica with the picked cell (point 20 of the front), and gives the figures below (margin_ps, 40 samples
per condition).

====================  ============  =============  ===============
Condition             Margin mean   Margin sigma   Mean - 4 sigma
                      (ps)          (ps)           (ps)
====================  ============  =============  ===============
ss 1.62 V -20 C       1354.5        23.3           1261.1
ss 1.62 V 85 C        1311.7        19.6           1233.3
snfp 1.62 V -20 C     1096.3        15.9           1032.5
snfp 1.62 V 85 C      1116.3        15.6           1053.7
ss 1.35 V 0 C         2727.6        53.8           2512.3
ss 1.35 V 70 C        2359.9        43.2           2187.2
snfp 1.35 V 0 C       2044.9        42.5           1875.1
snfp 1.35 V 70 C      1911.8        38.5           1757.8
====================  ============  =============  ===============

The goals take the lowest mean less four times the highest sigma: 1,003 ps in fast mode and 1,697 ps in
low mode, against at least 0. Both tables above come from the first form of the testbench, whose setup
sweep had 16 steps of 1 ns (fast mode) and 1.6 ns (low mode).

The shorter setup sweep
-----------------------

The setup sweep set the length of the transient. In the read of the critical cell SAE falls at 5.72 ns
at ss, 1.35 V and 0 C with nominal devices, the slowest condition of the rows (its lead sigma is under
90 ps), while 16 steps ran to 16.2 ns and 25.8 ns.
The testbench now runs 10 steps of 0.8 ns and 1.2 ns, to 8.2 ns and 12.2 ns. The longest lead,
225 ps and 360 ps, is still more than twice the nominal setup time, and the latch has 295 ps (fast) and
420 ps (low) between the end of one step and the longest lead's bitline fall, against 275 ps and 440 ps
before. ``tests/test_read_margin.py`` holds these three rules against the generator's constants.

Both forms ran the same 40 samples (the same seeds, so the same mismatch draws) with
``signoff sim signoff/sram16x16.toml read_margin --samples 40 -j 2``, extracted column and replica,
the first form from a checkout of commit 89151ff:

======================  =======================  =======================  ============================
Condition               Margin mean, 16 steps    Margin mean, 10 steps    Largest change of a sample
======================  =======================  =======================  ============================
ss 1.62 V -20 C         1354.5 ps (sigma 23.3)   1353.2 ps (sigma 24.3)   lead 3.1 ps, setup 2.1 ps
snfp 1.35 V 70 C        1911.8 ps (sigma 38.5)   1909.3 ps (sigma 39.1)   lead 4.6 ps, setup 41.6 ps
======================  =======================  =======================  ============================

The lead moves by a few picoseconds because the sweep's source edges place the time points of the
whole transient. In low mode one sample's setup rose by one step (40 ps): with 360 ps in place of
480 ps from SAE's fall to the sample of Q, a latch that resolves slowly near its setup time counts as a
miss, which makes the figure larger and the margin smaller, never the reverse. Every other sample's
setup moved by at most 2.1 ps. A run took 11.0 s in place of 16.9 s in fast mode and 9.1 s in place of
11.9 s in low mode (mean of the 40 runs, from deck to log, with other runs on the machine).

The clean-clone CI of commit 7e9cf91 ran the present form at every condition (margin_ps and bit_errors,
40 samples per condition, extracted column and replica, with the setup sweep's 50 ps and 80 ps steps). The
clean-clone CI of commit d19a10c gave the same means, sigmas and bit_errors at every condition; its worst
setups were not read out again:

====================  ============  =============  ===========  ============
Condition             Margin mean   Margin sigma   Worst setup  bit_errors
                      (ps)          (ps)           (ps)         (samples)
====================  ============  =============  ===========  ============
ss 1.62 V -20 C       1428.3        39.2           163.6        0 in 40
ss 1.62 V 85 C        1360.9        35.6           165.1        0 in 40
snfp 1.62 V -20 C     1138.1        35.0           141.4        0 in 40
snfp 1.62 V 85 C      1156.5        35.2           141.7        0 in 40
ss 1.35 V 0 C         2672.9        96.0           288.3        0 in 40
ss 1.35 V 70 C        2312.8        94.4           287.1        0 in 40
snfp 1.35 V 0 C       1978.7        83.2           243.6        0 in 40
snfp 1.35 V 70 C      1848.7        73.5           249.6        0 in 40
====================  ============  =============  ===========  ============

The goals are 981.1 ps in fast mode and 1,464.9 ps in low mode (lowest mean less four times the highest
sigma). The figures are those of the compact sense stage and the cell picked by read-bitline energy, so
they are not comparable with the earlier forms above.

Held value of the critical cell
-------------------------------

The count of the held value was run at one condition of each mode with ``signoff sim
signoff/sram16x16.toml read_margin --corner ss --at mode=1 --at vdd=1.62 --at temp=-20 --samples 40 -j 2``
and ``signoff sim signoff/sram16x16.toml read_margin --corner snfp --at mode=0 --at vdd=1.35 --at temp=70
--samples 40 -j 2``. Both simulate the extracted column and replica, and take only the setup stage's
read_sense and the kit inverters from their schematics.

====================  ============  ==========  ==========  ============  =============
Condition             bit_errors    Lowest LAT  Highest Q   Margin mean   Margin sigma
                      (samples)     held (V)    held (mV)   (ps)          (ps)
====================  ============  ==========  ==========  ============  =============
ss 1.62 V -20 C       0 in 40       1.618       0.04        1353.2        24.3
snfp 1.35 V 70 C      0 in 40       1.349       0.04        1909.3        39.1
====================  ============  ==========  ==========  ============  =============

Every sample held the right value. At ss, 1.62 V and -20 C the lead_ps, setup_ps and margin_ps of each
sample are the same, to the printed digit, as in a run of the deck of commit 6f48afd, which had no count,
with the same 40 seeds (``signoff sim signoff/sram16x16.toml read_margin --corner ss --at mode=1 --at
vdd=1.62 --at temp=-20 -j 1``, which runs the rows' 40 samples). That run was made on an earlier sense stage, and the CI above
counts the held value at all eight conditions.
The two runs of 40 samples took 69 s and 64 s with two samples at a time.

Run time
--------

With the first form of the testbench, on an earlier machine, one run took about 5 s of CPU (4.9 s at snfp, 1.62 V and 85 C, 5.2 s at ss, 1.35 V and 0 C, measured
with ``/usr/bin/time`` on the decks that ``signoff sim`` wrote) and peaks at 362 MB. About 4.5 s of it
was the loading of the models, and the 320 runs of the four rows took about 1,600 s of CPU. On the
machine of the later CI runs (an AMD EPYC at 2.0 GHz) a run of that form took 13.7 s in the CI and
14.2 s alone, of which about 3 s was the loading of the models (ngspice's ``rusage``, ss, 1.62 V,
-20 C, sample 1); the run time page gives the shorter form's cost.

The transient takes a 20 ps largest step in fast mode and 40 ps in low mode. At ss, 1.62 V and -20 C a
5 ps step moves the lead by 2 ps and the setup time by 1 ps, and a 50 ps step moves the lead by 13 ps.
At ss, 1.35 V and 0 C the 40 ps step moves the lead by 9 ps and the setup time by 4 ps against 20 ps,
and halves the run time (10.2 s with 20 ps).
