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

The figures below were printed by `signoff run` in the clean-clone `.ci/run` of commit 48b7676, with an empty
HOME and no other simulation on the machine. The column and the replica are drawn, and every testbench
that holds them simulates their extraction (capacitance only, from Magic), while ctrl and the decoder stay
schematic with estimated wire loads. The Source column says which. Worst is the worst figure over every
corner and condition of the row, and the margin is its distance from the limit. Unmet rows are listed in
`signoff/pending`.

| Row | Limit | Worst | Condition of the worst | Margin | Source | Testbench |
|---|---|---|---|---|---|---|
| march_fast_typ, march_low_typ | 0 bit errors | 0, 0 | tt, 1.8 V and 1.4 V | | extracted | march |
| checker_fast | 0 bit errors | 0 | every corner | | extracted | checker |
| checker_low_slow, _typ, _fast | 0 bit errors | 0 | every corner of each row | | extracted | checker |
| wl_glitch (project) | at most 100 mV | 66.0 mV | ff, fast mode | 34.0 mV | extracted | checker |
| fast_access | at most 4.5 ns | 2.81 ns | ss, 1.62 V, -20 C | 1.69 ns | extracted | access (critical path) |
| low_access | at most 12 ns | 4.96 ns | ss, 1.35 V, 0 C | 7.04 ns | extracted | access (critical path) |
| low_access_stretch | at most 8 ns | 4.96 ns | ss, 1.35 V, 0 C | 3.04 ns | extracted | access (critical path) |
| rbl_margin_fast | at least 150 mV | 720 mV | ff, 1.62 V, 85 C | 570 mV | extracted | rbl (critical path) |
| rbl_margin_low | at least 150 mV | 594 mV | ff, 1.35 V, 70 C | 444 mV | extracted | rbl (critical path) |
| hold_snm_mean | at least 120 mV | 433.5 mV | fnsp, 1.35 V, 0 C | 313.5 mV | schematic, cell alone | hold, 40 samples |
| hold_snm_sigma | at most 138 mV | 19.9 mV | fnsp, 1.35 V, 0 C | 118.1 mV | schematic, cell alone | hold, 40 samples |
| hold_snm_4sigma_mv (goal) | at least 120 mV | 354.1 mV | lowest mean, highest sigma | 234.1 mV | schematic, cell alone | hold |
| write_margin_mean | at least 140 mV | 357.8 mV | snfp, 1.35 V, 0 C | 217.8 mV | schematic, cell alone | write, 40 samples |
| write_margin_sigma | at most 302 mV | 33.2 mV | snfp, 1.35 V, 0 C | 268.8 mV | schematic, cell alone | write, 40 samples |
| write_margin_4sigma_mv (goal) | at least 140 mV | 224.8 mV | snfp, 1.35 V, 0 C | 84.8 mV | schematic, cell alone | write |
| read_margin_fast (project) | mean at least 0 ps | 1,138 ps | snfp, 1.62 V, -20 C | 1,138 ps | extracted | read_margin, 40 samples |
| read_margin_low (project) | mean at least 0 ps | 1,849 ps | snfp, 1.35 V, 70 C | 1,849 ps | extracted | read_margin, 40 samples |
| read_margin_fast_4sigma_ps (goal) | at least 0 ps | 981.1 ps | lowest mean, highest sigma | 981.1 ps | extracted | read_margin |
| read_margin_low_4sigma_ps (goal) | at least 0 ps | 1,464.9 ps | lowest mean, highest sigma | 1,464.9 ps | extracted | read_margin |
| read_margin_bit_errors_fast, _low (project) | 0 bit errors | 0, 0 | every sample of every condition | | extracted | read_margin |
| read_energy | at most 3 pJ | 3.57 pJ, not met | tt, 1.8 V, 27 C | 0.57 pJ over | extracted | energy |
| read_energy_corners (printed) | | 2.76 pJ (ss), 4.75 pJ (ff) | ss and ff, fast mode | | extracted | energy |
| standby_leakage (stretch) | at most 2 nA a bit | 8.31 nA, not met | ff, 1.45 V, 70 C | 6.31 nA over | extracted | leak |
| powerup (project) | 0 bit errors | 0 | every corner | | extracted | powerup (critical path) |
| powerup_states (project) | 0 bit errors | 0 | 8 states at tt | | extracted | powerup (critical path) |
| powerup_low_slow, _fast (project) | 0 bit errors | 0, 0 | ss and snfp at 1.35 V, 0 C; ff and fnsp at 1.45 V, 70 C; low-voltage mode | | extracted | powerup (critical path) |
| powerup_ramp_typ, _slow, _fast (project) | 0 bit errors | 0, 0, 0 | tt 27 C, ss 0 C, ff 70 C; ramp to 1.35 V | | extracted | powerup_ramp (critical path) |
| mode_change_typ, _slow, _fast (project) | 0 bit errors | 0, 0, 0 | tt 27 C, ss 0 C, ff 70 C; 1.62 V and 1.35 V | | extracted | mode_change |
| column_rw (column) | 0 bit errors | 0 | tt, ss, ff | | extracted | column_rw |
| fast_tap (replica) | 316 to 910 ps | 796 ps | ss, 1.62 V, -20 C | 114 ps | extracted | replica_tap |
| low_tap (replica) | 638 to 2,370 ps | 809 ps | ff, 1.35 V, 70 C | 171 ps | extracted | replica_tap |
| model_fast | at most 10% | 2.72% | snfp, 1.62 V, -20 C | 7.28% | model against extracted | access (critical path) |
| model_low | at most 10% | 2.16% | ss, 1.35 V, 0 C | 7.84% | model against extracted | access (critical path) |
| model_fast_top | at most 10% | 2.54% | ff, 1.98 V, -20 C | 7.46% | model against extracted | access (critical path) |
| model_low_top | at most 10% | 2.09% | snfp, 1.45 V, 0 C | 7.91% | model against extracted | access (critical path) |
| model_fast_typ, model_low_typ | at most 10% | 1.34%, 1.52% | tt, 1.8 V and 1.4 V, 27 C | 8.66%, 8.48% | model against extracted | access (critical path) |
| model_macro_fast, model_macro_low (project) | at most 10% | 1.68%, 2.02% | ff, 1.98 V, 85 C; ss, 1.35 V, 0 C | 8.32%, 7.98% | model against extracted | access_macro (whole macro) |
| d_hold_fast, d_hold_low (project) | 0 bit errors | 0, 0 | ss, 1.62 V, -20 C; ss, 1.35 V, 0 C | | extracted | d_hold (critical path) |
| bist_bench, bist_reset | 0 failed checks, 0 unknown outputs | 0, 0 | | | model | bist (Icarus) |
| flow_violations | 0 | 0 | | | routed layout | flow (stock sky130hd flow) |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.50 ns, 0.20 ns | slow, fast | 0.50 ns, 0.20 ns | routed layout, extracted by the flow | flow |

march, checker and access run at the rated cycle, 5 ns in fast mode and 10 ns in low mode. The access
testbench runs the transistors' critical path once at each condition and prints both the access time and
the error of the shipped model, with the parameter set of its corner, against it. access_macro runs the
same deck on the whole macro. d_hold writes two words with D held for exactly the hold of the input timing
page and reads them back.

read_margin's figure is the lead of SAE's fall over the critical cell's sense output less the latch's
setup time, taken on each sample, and read_margin_bit_errors counts whether the latch holds the critical
cell's value after SAE falls. The replica's tap rows report their figure nearest a limit.

Read energy fell from 4.96 pJ with the first drawn column to 3.57 pJ, mostly in the read bitlines (27.1 fF
to 14.7 fF each, 8.3 fF of it wire) and the sense stage's own nets. The read-energy note under
doc/failures records the seven attempts with their split by net and what still keeps the row over the
limit. The planted faults are caught: the write access devices' length slipped by a decimal point by
write_margin_mean, a missing bitline contact in the column's layout by the column's lvs, and the
predecoder's line pull-up drawn 1.5 um long by model_fast.

The same CI took 17,412 CPU seconds (user and system) and 45.5 minutes of wall time here on 8 cores, against
the budget of 22,000 CPU seconds and 60 minutes. The run-time page gives each testbench's runs, CPU and
peak memory. A CI run of an earlier commit on 2 cores of this machine took 12,333 CPU seconds and 107.8
minutes; the page estimates this CI on 2 cores at 118 to 135 minutes, against CI's hard limit of 2 hours,
and that run was not made.

The layout record (`doc/layout_figures.csv`, written by `make layout`) gives the drawn sizes: the cell's own
frame is 4.030 by 2.815 um (11.344 um2), widened to a 4.500 um pitch in the column, the column is 4.500 by 79.085 um (355.882 um2) and the replica
4.980 by 65.890 um (328.132 um2). The sign-off run extracts 146.0 fF of wire in the column and 94.0 fF in the replica. The layout
page and the replica note show both.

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
conditions, timing, power, margins and layout. For system simulation, use the real-number model
`model/sram16x16.sv` with one of the parameter sets in `model/sram16x16_params.svh`. That file is
generated by `model/write_params.py` (`make model-params`) from the access runs of the sign-off run,
and holds one set for each process corner, named `SRAM16X16_<corner>` (TT, SS, FF, SNFP, FNSP). A set
covers both modes over their whole supply and temperature range: give the supply on VDD and the
temperature in `TEMP_C`, and the model interpolates its terms between the ends of the mode's range (the
model page). For example, the slow corner at 40 C:

```systemverilog
`include "sram16x16_params.svh"

sram16x16 #(`SRAM16X16_SS, .TEMP_C(40.0)) u_sram (
    .CLK(clk), .EN(en), .WE(we), .MODE(1'b1), .A(address), .D(data), .Q(q), .VDD(1.7)
);
```

Compile it with the include path, as in `iverilog -g2012 -I model model/sram16x16.sv your_bench.sv`.
The model stops with an error when a parameter is missing. `rtl/march_bist.sv` is a March C- self-test
controller for the macro (the controller and flow pages).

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
