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

RESULTS_TABLE

## Setting up

The project needs these tools on PATH: ngspice 45 with the sky130A PDK under `$PDK_ROOT`, Python 3.11 with
the packages that `.ci/run` installs, and `signoff`, the sign-off command of this machine. Only a run whose
last line reads SIGNOFF PASS is signed off.

Run the main job, which regenerates the level netlists and testbenches and runs `signoff run
signoff/sram16x16.toml`:

    make

Run the tests:

    make check

`make front` runs the bitcell sizing search and `make tables` writes the device and gate-delay tables into
`build/tables/`. Items not met yet, and parts not built yet, are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written blocks, and the level netlists with their generator |
| benches/ | ngspice testbenches, their generator and the measurement scripts |
| sizing/ | the NSGA-II search of the bitcell |
| tables/ | gm/ID and gate-delay tables |
| layout/ | the cell template of the search |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases; own inputs in tests/cases, outside files in tests/fixtures |
| doc/ | the design review, design notes and the run-time record |
