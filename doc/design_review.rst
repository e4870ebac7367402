Design review findings
======================

The plan of the macro was reviewed before design work started, by working concrete cases through it at the
worst corner. The table keeps each finding that held, what was done about it and the run or test that covers
it. Runs named here are rows of ``signoff run signoff/sram16x16.toml`` unless stated otherwise. A finding
whose cover is not built yet says so, and the missing part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's model section sf is fast NMOS with slow PMOS and fs the reverse, so write rows at sf ran at
       the easiest write corner and keeper rows at fs at the strongest keeper.
     - serious
     - Corners named by what they are: snfp (section fs, 1.62 V, -20 C) and fnsp (section sf, 1.98 V, 85 C).
       Write rows and the search's write constraint use snfp, bitline-margin rows ff and fnsp.
     - Rows write_margin_* and rbl_margin_*, and the kit-mapping case of the sizing tests.
   * - R2
     - A write enable launched from CLK reopens the previous row's WWL with the new data, and drivers that
       release after a write leave an open WWL over two high bitlines.
     - serious
     - RD and WR are launched from CLKD. The write drivers are enabled for the whole cycle from EN_q and
       WE_q, so they release long after WWL has fallen.
     - Rows march_*, checker_* and the project row wl_glitch.
   * - R3
     - A dummy predecoder that only matches the real one lets the old RWL overlap RD at the 7 to 8 address
       change, taking about 140 mV from a stay-high bitline.
     - serious
     - At least two gate delays of margin on CLKD. The rbl bench reads the stay-high word right after its
       complement at the 7 to 8 change.
     - Rows rbl_margin_fast, rbl_margin_low and wl_glitch.
   * - R4
     - A replica of k cells with an unstated detector fires before a nominal cell has crossed the trip, and
       a replica without keepers does not track a data bitline.
     - serious
     - Each replica cell has its own keeper, MODE selects a tap after the detector, and k, the detector and
       the taps are derived in the replica design note.
     - Project rows read_margin_fast and read_margin_low (40 samples with mismatch on every device, replica
       included), the replica's own tap rows in ``signoff/replica.toml``, and the access and rbl rows.
   * - R5
     - With no reset pin, RD can power up set with precharge off, SAE_REQ high and no SAE edge to clear it.
     - serious
     - RD is a register on CLKD with an asynchronous clear from SAE's end. One clocked idle cycle after
       power-up clears it through its D input, and the datasheet requires it.
     - Project rows powerup (RD set with SAE and the replica bitline low, the state that no SAE edge clears,
       fast mode, every corner), powerup_states (each of the eight states of RD, SAE and the replica
       bitline, fast mode, tt only), powerup_low_slow and powerup_low_fast (the state that no SAE edge
       clears in low-voltage mode, ss and snfp at 1.35 V and 0 C, ff and fnsp at 1.45 V and 70 C), and
       powerup_ramp_typ, _slow and _fast (a supply ramp from 0 V to 1.35 V with no initial state, tt, ss
       and ff, which at tt ends with RD clear and so does not reach that state).
   * - R6
     - The search's constraints used the start point's sigma for every candidate although threshold sigma
       grows as 1/sqrt(W L).
     - serious
     - Each candidate's sigma is scaled by Pelgrom's law device by device, and the picked point runs the
       40-sample hold and write benches at every row condition before it is committed.
     - ``make front`` (recorded in the sizing page) and the goals hold_snm_4sigma_mv and
       write_margin_4sigma_mv.
   * - R7
     - The margin budget took the nominal value as the mean, although a sample's margin is the smaller of
       two sides and the goal uses the highest sigma of ten groups.
     - serious
     - Nominal targets about 6 sigma above the limits (hold 320 mV, write 400 mV). The search holds
       nominal - 5 sigma above the limit plus 20 mV.
     - Goals hold_snm_4sigma_mv and write_margin_4sigma_mv.
   * - R8
     - A 3,500-device run needs about 2.8 GB, eight of them exceed the machine, and march overruns the
       default 30-minute limit of a run.
     - serious
     - ``minutes = 60`` on march and checker, a critical-path level for access, rbl and powerup, only measured
       nodes saved, and ``signoff run -j`` chosen from the measured peak memory.
     - The run-time page, from the measured CPU time and memory of each bench.
   * - R9
     - The access budget was taken at ss cold, but NMOS-limited stages are 20 to 30% slower hot and the cell
       is slowest at snfp.
     - minor
     - Budget restated at ss and snfp hot, 3.1 ns schematic in fast mode and 6.9 ns in low mode.
     - Rows fast_access, low_access and low_access_stretch at both temperature ends.
   * - R10
     - The energy budget counted a self-timed swing that does not occur at typical and left the sense stages
       and latches out.
     - minor
     - Budget restated at 2.3 pJ against 3 pJ.
     - Row read_energy.
   * - S1
     - In fast mode at ss, 1.62 V and 85 C, a 4-sigma-weak cell storing 0 reaches the sense trip 0.6 ns after
       RWL, and a tap that leaves only 15% of that crossing lets SAE fall before the sense output has
       reached the latch and flipped it. Q then keeps the old 1. Low mode is alike.
     - serious
     - The tap rule and read_margin time SAE's fall from the sense output's arrival at the latch input, and
       mean - 4 sigma of that margin must be at least the latch's simulated setup time at the same corner.
     - Project rows read_margin_fast and read_margin_low with their goals, on the read path level.
   * - F1
     - Read energy was 4.12 pJ at tt, 1.8 V and 27 C against the 3 pJ limit: the 16 write drivers clocked
       their D registers in every read, ctrl took 1.2 pJ, and the read stack picked for read current alone
       loaded each read bitline with 16 wide drains.
     - serious
     - The D registers are clocked only in write cycles through one latch-based clock gate in ctrl, ctrl's
       drivers are sized to their loads, and the search bounds the read bitlines' energy at 1.1 pJ.
     - Row read_energy, and the split by block in the read-energy failure note.
   * - F2
     - The recorded front came from a 12-generation run whose stop rule never fired, so the cell was not
       picked from a settled front.
     - serious
     - A stop rule over a window of five generations with thresholds derived from the population, the
       whole search run, and the hypervolume of its front compared with that of a random sample of as many
       cells.
     - Stop-rule cases in ``tests/test_sizing.py``, and the header of ``doc/front.csv`` (command, seed,
       generations and stop reason).
   * - F3
     - A clean-clone CI took about 10,200 CPU seconds, about 90 minutes on a 2-core machine, before the
       extracted column and read_margin were added, against a hard limit of 2 hours.
     - serious
     - A CPU budget for all configurations together, read_margin on a short testbench, checker, march and
       access at the rated cycle (5 ns and 10 ns), fewer power-up states at the corners, ``-j`` from
       the cores and free memory, a read_margin setup sweep of 10 steps, and the levers of G4. The CI of
       commit b16371b took 25,691 CPU seconds and 69.3 minutes; the clean-clone CI of commit d19a10c took
       13,672 CPU seconds and 41.9 minutes on 8 cores, inside the budget of 22,000 CPU seconds and 60
       minutes, and the same CI on 2 cores of this machine took 12,333 CPU seconds and 107.8 minutes,
       inside CI's hard limit of 2 hours; a machine two to three times slower would miss it (run-time
       page).
     - The run-time page, from the CPU time and peak memory of each testbench in the CI of d19a10c, and
       the CI run on 2 cores.
   * - F4
     - At ss, 1.62 V and -20 C the launch from CLK to the replica wordline takes 1.46 ns of a 2.66 ns
       access, and SAE_REQ rises about 0.55 ns after the nominal bitline has crossed the trip.
     - minor
     - None required, since access meets its limit with 1.8 ns to spare. read_margin shows how much of the
       tap is needed.
     - Rows read_margin_fast, read_margin_low and fast_access.
   * - F5
     - The CLK pin carried 16 register clocks, ctrl's clock buffer and about 10 fF of wire, and rose in
       0.54 ns at ss, 1.62 V and -20 C.
     - minor
     - The clock gate of F1 takes the 16 registers off the pin.
     - Row fast_access, and the pin capacitance table of the datasheet (``make datasheet-data``, 7.6 fF on
       CLK at tt, 1.8 V and 27 C, extracted).
   * - F6
     - The blocks to be drawn held ideal capacitors, which LVS refuses and which extraction replaces.
     - serious
     - The drawn column's and replica's schematics hold no capacitor, and estimated wire loads stay only
       on what is not drawn.
     - lvs of ``signoff/column.toml`` and ``signoff/replica.toml``.
   * - F7
     - Standby leakage is 9.10 nA a bit at ff, 1.45 V and 70 C against the 2 nA stretch row, and the
       cell accounts for only 0.37 nA of it.
     - minor
     - The leakage is split by block in the leakage page, with the cuts that would bring it under the
       stretch row.
     - Row standby_leakage (stretch, printed).
   * - F8
     - The plan's figures for the kit mapping were taken at a bias that it did not state.
     - minor
     - The architecture quotes the project's own figures with their bias (17.9, 32.9 and 52.5 uA for a
       1/0.15 um nfet at VGS = VDS = 0.9 V in fs, tt and sf).
     - Kit-mapping case of the sizing tests.
   * - M1
     - The model testbench's low-mode runs kept the block testbenches' own ``.param mode=1``, so the model
       and the transistors were compared in fast mode at the low-mode supply (4.21 ns against 4.58 ns
       for the access testbench at ss, 1.35 V and 0 C).
     - serious
     - The corner's header now wins over a testbench's own default, and a header without supply or mode
       is refused. The note on the model testbench's mode records it.
     - Header cases of ``tests/test_model.py``, and row model_low.
   * - M2
     - The model's wordline term is the replica row's (RD to RWL_REP), which has no predecoder. A data row
       whose predecoded address arrives after RD opens late, and the model does not see it.
     - minor
     - None in the design, since ctrl launches RD from the delayed clock after the predecode has settled
       (R3). The planted fault ``tests/faults/predecode_length.patch`` slows the predecode line and is
       caught by model_fast (15.5% at ff, 1.62 V and -20 C).
     - Row model_fast and the fault above.
   * - L1
     - Icarus 13 returns 1 from ``$isunknown`` on a concatenation of known values, so the controller's
       testbench counted false unknown outputs.
     - minor
     - The testbench counts unknown bits with its own function. The note on the unknown-value test
       records it.
     - Rows bist_bench and bist_reset, and ``tests/test_run_bist.py``.
   * - G1
     - Read energy is 4.96 pJ with the drawn column against the 3 pJ limit. Each read bitline carries about
       28 fF (13.0 fF of wire, 6.0 fF of it to VSS and 2.2 fF to WBLB, and 16 unshared RA drains), and the sense
       stage's own nets carry SO 5.3 fF, SAE 4.9 fF and SAEB 4.4 fF of wire.
     - serious
     - The energy is split by net (``benches/net_energy.py``, ``make energy-split``). The read stack stands on
       end beside WBLB so that the two rows of each mirrored pair share one RA drain across the VSS edge, the
       read bitline runs alone on met3, the sense stage is drawn in three compact slices under the array, and
       the cell is picked by read-bitline energy. The read-energy note records each attempt with its split.
     - Row read_energy on the extracted column; the split by net of each attempt in the read-energy note.
   * - G2
     - At tt the data bitline crosses the sense trip 0.21 ns after RWL rises and is at 0.09 V after 0.30 ns,
       while SAE rises after 0.53 ns, so an earlier wordline end saves nothing at tt and a footer turned off
       by SO saves about 0.04 pJ.
     - serious
     - Neither lever is used. The energy comes from capacitance (G1).
     - Row read_energy; the split by net gives each bitline's full 1.8 V rise.
   * - G3
     - SO dips by 180 mV at tt when SAE rises, from 1.4 fF of SAE drawn beside SO and the charge of LAT, and
       read_margin timed only SO's first rise.
     - serious
     - SO and SAE are drawn in different slices (0.02 fF between them in the extraction), and read_margin counts
       in every sample whether the latch holds the critical cell's value after SAE falls.
     - Project rows read_margin_bit_errors_fast and read_margin_bit_errors_low at every read_margin condition.
   * - G4
     - A clean-clone CI took 25,691 CPU s and 69 minutes, and about 3.2 hours on 2 cores, against CI's hard
       limit of 2 hours.
     - serious
     - The transistor access runs once, in the access testbench that also prints the model's error, so the
       critical path is no longer simulated twice at each condition. powerup runs the state that no SAE edge
       clears at every corner and every state at tt, and the low-voltage, supply-ramp and MODE-change cases
       run only where they add a case. Device bypass was measured in pairs and not taken (G6), and no
       tolerance was loosened (G5). The clean-clone CI of commit d19a10c took 13,672 CPU seconds and 41.9
       minutes on 8 cores, and 12,333 CPU seconds and 107.8 minutes on 2 cores of this machine, inside
       the 2-hour limit with 12 minutes to spare.
     - The run-time page: each testbench's runs, CPU and peak memory in the CI of d19a10c, the bypass
       pairs and the CI run on 2 cores.
   * - G5
     - With reltol=3e-3 the first macro read words 6 and 12 as all ones, and the cause was never traced.
     - serious
     - checker at tt, 1.8 V in fast mode ran on the present macro at the default reltol, at 3e-3 and at
       1e-4, with RD, SAE_REQ, the replica bitline, SAE, every bitline, SO and LAT saved. No run read a bit
       wrong, SAE_REQ was low at least 2.47 ns before every read began, and the edges moved with the tolerance
       by up to 340 ps on the read path and 83 ps on the write path, which no read feeds, so the shifts are
       numerical and no circuit changed. Every testbench keeps its default tolerances.
     - The three runs and their trace in the failure note on read timing that moves with the solver's
       tolerance.
   * - G6
     - A rule that a looser simulator setting must keep read waveforms within 20 mV cannot hold at any edge.
     - minor
     - The rule is the same bits, every Q and SAE crossing within 10 ps and every printed figure within 1%
       (``benches/compare_waves.py``). Device bypass missed it on checker in fast mode and on march in both
       modes at tt, so it is not taken.
     - The bypass pairs on the run-time page (``make equivalence``), and ``tests/test_compare_waves.py``.
   * - G7
     - The search's bitline wire term (0.12 fF/um) was below the extracted 0.22 fF/um of the first track.
     - minor
     - The term is taken from the extraction of the met3 track: 0.146 fF/um over the array and 1.78 fF below
       it, and the cells' and sense stage's share of the bitline is bounded at 9.5 fF.
     - The sizing page, and the split by net of the picked cell's bitline.
   * - M3
     - Each parameter set held every term at the mode's lowest supply, so the model read 16 to 49% slow at
       the top supplies and at tt, 1.8 V.
     - serious
     - Each term is taken at the four ends of each mode and interpolated.
     - Rows model_*_top, model_*_typ and model_macro_*.
   * - T1
     - D's documented hold (0.357 ns, 0.654 ns) let the macro write wrong data at ss.
     - serious
     - Bisected again on a level that loads WCLK as the macro does, plus one step: 0.417 ns and 0.734 ns.
     - Rows d_hold_fast and d_hold_low.
   * - D1
     - The last row's n-well tap at the array's top VDD edge had its NSDM flush with the tap, against the
       0.125 um of the kit's rule nsd.5a, in the column and the replica. The sign-off command's rule decks
       here do not check this enclosure.
     - serious
     - The level above the array carries the tap's NSDM 0.125 um past the top edge, as it carries the n-well.
       The well-tap implant note records it.
     - ``tests/test_implant_enclosure.py`` (NSDM and PSDM enclosure of every diffusion and tap in the drawn
       column and replica, at four sets of sizes).
