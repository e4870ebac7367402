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

Every figure below comes from the schematic (no block is drawn yet, so no figure is extracted), and was
printed by `signoff run signoff/sram16x16.toml` as `.ci/run` runs it on a clean clone. The typical column
gives the row's figure at tt where the row runs there, and the worst column the worst over every corner
and condition of the row. Unmet rows and parts not built yet are listed in `signoff/pending`.

| Row | Limit | Typical | Worst | Testbench |
|---|---|---|---|---|
| march_fast_typ | 0 bit errors | 0 (1.8 V) | | march |
| march_low_typ | 0 bit errors | 0 (1.4 V) | | march |
| checker_fast | 0 bit errors | 0 | 0 | checker |
| checker_low_slow, _typ, _fast | 0 bit errors | 0 (1.4 V) | 0 | checker |
| wl_glitch (project) | at most 100 mV | 19.8 mV | 23.1 mV (ff) | checker |
| fast_access | at most 4.5 ns | 2.20 ns (tt 1.62 V -20 C), 2.10 ns (85 C) | 2.70 ns (ss 1.62 V -20 C) | access (critical path) |
| low_access | at most 12 ns | 3.77 ns (tt 1.35 V 0 C), 3.33 ns (70 C) | 4.87 ns (ss 1.35 V 0 C) | access (critical path) |
| low_access_stretch | at most 8 ns | as low_access | as low_access | access (critical path) |
| rbl_margin_fast | at least 150 mV | not run at tt | 662 mV (ff, 1.62 V, 85 C) | rbl (critical path) |
| rbl_margin_low | at least 150 mV | not run at tt | 555 mV (ff, 1.35 V, 70 C) | rbl (critical path) |
| hold_snm_mean | at least 120 mV | | 466.1 mV (fnsp, 0 C) | hold, 40 samples |
| hold_snm_sigma | at most 138 mV | | 16.6 mV (fnsp, 0 C) | hold, 40 samples |
| hold_snm_4sigma_mv (goal) | at least 120 mV | | 399.8 mV | hold |
| write_margin_mean | at least 140 mV | | 336.5 mV (snfp, 0 C) | write, 40 samples |
| write_margin_sigma | at most 302 mV | | 31.0 mV (snfp, 0 C) | write, 40 samples |
| write_margin_4sigma_mv (goal) | at least 140 mV | | 212.5 mV | write |
| read_energy | at most 3 pJ | 4.12 pJ, not met | | energy |
| standby_leakage (stretch) | at most 2 nA | | 9.10 nA (ff), not met | leak |
| powerup (project) | 0 bit errors | 0 | 0 (8 states at every corner) | powerup (critical path) |
| model_fast, model_low | at most 10% | not built | | |
| bist_bench, bist_reset, flow_* | see the limits | not built | | |

The planted fault (write access devices drawn with L = 1.5 um) is caught by write_margin_mean.

## Setting up

The project needs these tools on PATH: ngspice 45 with the sky130A PDK under `$PDK_ROOT`, Python 3.11 with
the packages that `.ci/run` installs, and `signoff`, the sign-off command of this machine. Only a run whose
last line reads SIGNOFF PASS is signed off.

Run the main job, which regenerates the level netlists and testbenches and runs `signoff run
signoff/sram16x16.toml`:

    make

Run the tests:

    make check

`make front` runs the bitcell sizing search, `make tables` writes the device and gate-delay tables into
`build/tables/`, `make layout` draws the column and the replica into `build/gds/`, `make plot` redraws
their pictures in `doc/`, and `make crossings` runs each block's testbench at the crossings of the
operating ranges. Items not met yet, and parts not built yet, are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written blocks, and the level netlists with their generator |
| benches/ | ngspice testbenches, their generator and the measurement scripts |
| sizing/ | the NSGA-II search of the bitcell |
| tables/ | gm/ID and gate-delay tables |
| layout/ | the bitcell template of the search, and the gdstk script that draws the column and the replica |
| signoff/ | the sign-off configurations (the macro, the drawn column, the drawn replica), the locked limits and the pending list |
| tests/ | pytest cases; own inputs in tests/cases, outside files in tests/fixtures |
| doc/ | the design review, design notes and the run-time record |
