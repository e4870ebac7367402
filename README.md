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

Every figure below comes from the schematic (no block is drawn yet) and was printed by `signoff sim` on
the testbench named, at the conditions given. Unmet rows and parts not built yet are listed in
`signoff/pending`.

| Row | Limit | Measured | Run |
|---|---|---|---|
| march_fast_typ | 0 bit errors | 0 | march, tt 1.8 V 27 C, fast mode |
| march_low_typ | 0 bit errors | 0 | march, tt 1.4 V 27 C, low mode |
| checker_fast | 0 bit errors | 0 at tt | checker, tt 1.8 V 27 C |
| wl_glitch (project) | at most 100 mV | 16.6 mV at tt | checker, tt 1.8 V 27 C |
| fast_access | at most 4.5 ns | 1.75 ns at tt, 2.70 ns worst | access, tt 1.8 V 27 C; worst at ss 1.62 V -20 C |
| low_access | at most 12 ns | 4.87 ns worst | access, ss 1.35 V 0 C, low mode |
| low_access_stretch | at most 8 ns | 4.87 ns worst | as low_access |
| rbl_margin_fast | at least 150 mV | 806 mV | rbl, ff 1.98 V 85 C, fast mode |
| rbl_margin_low | at least 150 mV | 721 mV | rbl, fnsp 1.45 V 70 C, low mode |
| hold_snm_4sigma_mv (goal) | at least 120 mV | 399.8 mV (lowest mean 466.1, highest sigma 16.6) | hold, 40 samples at every corner, 1.35 V, 0 and 70 C, run by the sizing pick |
| write_margin_4sigma_mv (goal) | at least 140 mV | 212.5 mV (mean 336.5, sigma 31.0) | write, 40 samples, snfp 1.35 V 0 C, run by the sizing pick |
| read_energy | at most 3 pJ | 4.12 pJ, not met | energy, tt 1.8 V 27 C |
| standby_leakage (stretch) | at most 2 nA | 9.10 nA, not met | leak, ff 1.45 V 70 C |
| powerup (project) | 0 bit errors | 0 | powerup, every state at ss and fnsp |
| model_fast, model_low | at most 10% | not built | |
| bist_*, flow_* | see the limits | not built | |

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
