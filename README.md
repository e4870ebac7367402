# sram16x16

sram16x16 is a 16-word by 16-bit 8T SRAM macro on SKY130 (sky130A, transistor level under logic rules), with a
decoupled read port and a MODE pin that selects fast mode (1.62 to 1.98 V, -20 to 85 C) or low-voltage mode
(1.35 to 1.45 V, 0 to 70 C). It is a scratchpad for a small processor or accelerator tile. Each cycle is one
read or one write of a whole 16-bit word, and a read is self-timed by a replica bitline whose tap follows MODE.

```
            A[3:0] WE EN CLK MODE                      D[15:0]
                 |                                        |
            +----v-----+   RD, WR, PRE_B, SAE    +--------v--------+
            |   ctrl   |------------------------>| 16 x column     |
            +----+-----+                         |  16 x bitcell8t |
                 | A_q, RD, WR                   |  write_driver   |
            +----v-----+  RWL[15:0] WWL[15:0]    |  read_sense     |
            | decoder  |------------------------>|  (pre, keeper,  |
            +----------+                         |   sense, latch) |
                 | RWL_REP                       +--------+--------+
            +----v-----+  SAE_REQ -> ctrl                 |
            | replica  |  (mode-selected tap)          Q[15:0]
            +----------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts the cycle |
| EN | input | 1 accesses the macro this cycle, 0 is idle |
| WE | input | 1 writes, 0 reads (sampled with EN) |
| MODE | input | 1 is fast mode, 0 is low-voltage mode (static) |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD, VSS | supply | one supply, 1.35 to 1.98 V |

The SPICE port order of the top subcircuit is `CLK EN WE MODE A0 A1 A2 A3 D0 .. D15 Q0 .. Q15 VDD VSS`.
The macro has no reset pin. After power-up you must give it one clocked idle cycle (EN low) before the first
access. MODE may change only while EN has been low for a whole cycle. Raise VDD to at least 1.62 V before you
set MODE, and clear MODE before you lower VDD.

## Results

The figures below were printed by `signoff run` in the clean-clone `.ci/run` of commit b16371b, and every
figure in the table but read_margin's is the same as in the earlier clean-clone CI of commit 624790a. The column
and the replica are drawn, and every testbench that holds them simulates their extraction (capacitance only,
from Magic), while ctrl and the decoder stay schematic with estimated wire loads. The Source column says
which. Typical is the row's figure at tt where the row runs there, worst is the worst over every corner and
condition of the row, and the margin is the distance of the worst figure from the limit. Unmet rows are
listed in `signoff/pending`.

| Row | Limit | Typical | Worst | Margin | Source | Testbench |
|---|---|---|---|---|---|---|
| march_fast_typ | 0 bit errors | 0 (1.8 V) | | | extracted | march |
| march_low_typ | 0 bit errors | 0 (1.4 V) | | | extracted | march |
| checker_fast | 0 bit errors | 0 | 0 (every corner) | | extracted | checker |
| checker_low_slow, _typ, _fast | 0 bit errors | 0 (1.4 V) | 0 (every corner) | | extracted | checker |
| wl_glitch (project) | at most 100 mV | 39.0 mV | 47.2 mV (ff) | 52.8 mV | extracted | checker |
| fast_access | at most 4.5 ns | 2.03 ns (1.62 V, -20 C) | 2.49 ns (ss, 1.62 V, -20 C) | 2.01 ns | extracted | access (critical path) |
| low_access | at most 12 ns | 3.52 ns (1.35 V, 0 C) | 4.58 ns (ss, 1.35 V, 0 C) | 7.42 ns | extracted | access (critical path) |
| low_access_stretch | at most 8 ns | as low_access | 4.58 ns | 3.42 ns | extracted | access (critical path) |
| rbl_margin_fast | at least 150 mV | not run at tt | 663 mV (ff, 1.62 V, 85 C) | 513 mV | extracted | rbl (critical path) |
| rbl_margin_low | at least 150 mV | not run at tt | 559 mV (ff, 1.35 V, 70 C) | 409 mV | extracted | rbl (critical path) |
| hold_snm_mean | at least 120 mV | 568.5 mV (0 C) | 474.3 mV (fnsp, 0 C) | 354 mV | schematic, cell alone | hold, 40 samples |
| hold_snm_sigma | at most 138 mV | | 16.8 mV (fnsp, 0 C) | | schematic, cell alone | hold, 40 samples |
| hold_snm_4sigma_mv (goal) | at least 120 mV | | 407.3 mV | 287 mV | schematic, cell alone | hold |
| write_margin_mean | at least 140 mV | | 343.8 mV (snfp, 0 C) | 204 mV | schematic, cell alone | write, 40 samples |
| write_margin_sigma | at most 302 mV | | 26.0 mV (snfp, 0 C) | | schematic, cell alone | write, 40 samples |
| write_margin_4sigma_mv (goal) | at least 140 mV | | 239.8 mV | 100 mV | schematic, cell alone | write |
| read_margin_fast (project) | mean at least 0 ps | | 1,097 ps (snfp, -20 C) | | extracted | read_margin, 40 samples |
| read_margin_low (project) | mean at least 0 ps | | 1,909 ps (snfp, 70 C) | | extracted | read_margin, 40 samples |
| read_margin_fast_4sigma_ps (goal) | at least 0 ps | | 999.5 ps | 999.5 ps | extracted | read_margin |
| read_margin_low_4sigma_ps (goal) | at least 0 ps | | 1,689.6 ps | 1,689.6 ps | extracted | read_margin |
| read_energy | at most 3 pJ | 4.96 pJ, not met | | 1.96 pJ over | extracted | energy |
| standby_leakage (stretch) | at most 2 nA | | 10.02 nA (ff), not met | | extracted | leak |
| powerup (project) | 0 bit errors | 0 | 0 (every corner) | | extracted | powerup (critical path) |
| powerup_states (project) | 0 bit errors | 0 (8 states) | | | extracted | powerup (critical path) |
| column_rw (column) | 0 bit errors | 0 | 0 (tt, ss, ff) | | extracted | column_rw |
| fast_tap (replica) | 316 to 910 ps | | 427 ps | | extracted | replica_tap |
| low_tap (replica) | 638 to 2,370 ps | | 817 ps | | extracted | replica_tap |
| model_fast | at most 10% | 3.88% (1.62 V, -20 C) | 5.08% (snfp, 85 C) | 4.92% | model against extracted | model |
| model_low | at most 10% | 4.12% (1.35 V, 0 C) | 4.81% (snfp, 70 C) | 5.19% | model against extracted | model |
| bist_bench, bist_reset | 0 failed checks, 0 unknown outputs | | 0, 0 | | model | bist (Icarus) |
| flow_violations | 0 | | 0 | | routed layout | flow (stock sky130hd flow) |
| flow_setup_slack, flow_hold_slack | at least 0 ns | | 0.50 ns, 0.20 ns (slow, fast) | 0.50 ns, 0.20 ns | routed layout, extracted by the flow | flow |

march, checker and access run at the rated cycle, 5 ns in fast mode and 10 ns in low mode. The
model's error is against the same access testbench at each condition.

read_margin's figure is the lead of SAE's fall over the critical cell's sense output less the latch's
setup time, taken on each sample. Its testbench's setup sweep was shortened to 10 steps between the two CI
runs, which moved the rows' means by 0.5 to 6.6 ps (the read margin page). The replica's tap rows report their
figure nearest a limit.

The same access testbench on the schematic (ctrl, decoder, column and replica all schematic, `signoff sim
... access --schematic`) gives 2.12 ns at ss, 1.62 V and -20 C and 3.76 ns at ss, 1.35 V and 0 C, against
2.49 ns and 4.58 ns extracted: the schematics of the drawn blocks carry no wire, and the extraction adds
14 to 17 fF on each read bitline and 2 to 4.5 fF on each node of the replica's delay chain.

Read energy rose from 3.02 pJ on the schematic to 4.96 pJ with the drawn column, mostly in the read
bitlines' wire; the read-energy note under doc/failures records the four attempts and what the row
still needs. The planted faults are caught: the write access devices drawn with L = 1.5 um by
write_margin_mean (70.6 mV), a missing bitline contact in the column's layout by the column's lvs, the
predecoder's line pull-up drawn 1.5 um long by model_fast (12.1% at snfp, -20 C), and the controller's
address count stopping one short by bist_bench (9 failed checks).

The last clean-clone CI (commit b16371b) took 25,691 CPU seconds and 69.3 minutes here, over the
budget of 12,000 s and 40 minutes. Testbenches whose decks did not change ran 2.2 to 5 times slower than
in the earlier record on this slower machine, and the run-time page gives each testbench's cost and
where a whole-macro run spends it. A later clean-clone CI of commit a3b0246 (same testbenches, run
beside the shared documents so that the locked limits were compared) printed the same figures in
28,704 CPU seconds and 97.9 minutes. On a 2-core machine as fast as this one the CI is estimated at about
3.2 hours, beyond its hard limit of 2 hours (an estimate from two runs side by side; no CI was run on
2 cores).

The cell is 4.10 by 3.30 um (13.51 um2), the column 4.10 by 93.28 um (383.0 um2, 155 fF of wire) and the
replica 4.58 by 83.75 um (383.9 um2, 117 fF of wire). The layout page and the replica note show both.

## Setting up

The project needs these tools on PATH: ngspice 45 with the sky130A PDK under `$PDK_ROOT`, Python 3.11 with
pip, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is
signed off. The Python packages that the project imports are pinned in `requirements.txt`; every make
target that runs Python first runs `make deps`, which installs them with pip into the Python that runs
make (`python3`, or `PYTHON=...`) when one is missing or at another version, and does nothing otherwise.
`.ci/run` installs them through the same step.

Run the main job, which installs the pinned packages where they are missing, regenerates the level
netlists, testbenches, layout and tables, and runs `signoff run` on each configuration in `signoff/` (the
drawn column, the drawn replica and the macro):

    make

Run the tests:

    make check

`make front` runs the bitcell sizing search, `make tables` writes the device and gate-delay tables into
`build/tables/`, `make layout` draws the column and the replica into `build/gds/`, `make plot` redraws
their pictures in `doc/`, and `make crossings` runs each block's testbench at the crossings of the
operating ranges. `make timing` bisects the inputs' setup, hold and shortest cycle into
`doc/input_timing.csv`, `make flow` takes the self-test controller through the stock OpenROAD flow,
and `make datasheet-data` and `make datasheet-access` run the datasheet's pin capacitance, margin plots
and access sweep. `make energy-split` runs the energy testbench and splits its read energy by net (the
read-energy note). `make datasheet-energy` writes the write, read and idle energy per cycle in both modes
and the leakage per bit into `doc/energy.csv`, and `make datasheet-load` writes the access and the
shortest clock to Q against the load on Q into `doc/output_load.csv`. Items not met yet are listed in
`signoff/pending`.

## Using the macro

The datasheet (`doc/datasheet.rst`) is what you need to integrate the macro: pins, operating
conditions, timing, power, margins and layout. For system simulation, instantiate the real-number model
`model/sram16x16.sv` with the parameters of your corner (the model page lists them and how the model
testbench measures them). `rtl/march_bist.sv` is a March C- self-test controller for the macro (the
controller and flow pages).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written blocks, and the level netlists with their generator |
| benches/ | ngspice testbenches, their generator and the measurement scripts |
| sizing/ | the NSGA-II search of the bitcell |
| tables/ | gm/ID and gate-delay tables |
| layout/ | the bitcell template of the search, and the gdstk script that draws the column and the replica |
| signoff/ | the sign-off configurations (the macro, the drawn column, the drawn replica), the locked limits and the pending list |
| model/ | the real-number SystemVerilog model and its testbenches |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's configuration and script for the stock OpenROAD flow |
| tests/ | pytest cases; own inputs in tests/cases, outside files in tests/fixtures, planted faults in tests/faults |
| doc/ | the datasheet, the design review, design notes and the run-time record |
