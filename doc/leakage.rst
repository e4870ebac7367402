Standby leakage
===============

In standby the clock is stopped and EN is low, so every node of the macro sits at a static level and the
supply current is leakage alone. The leak testbench holds the whole macro with the all-zeros word in every
row, at ff, 1.45 V and 70 C in low-voltage mode, and averages the supply current from 180 to 200 ns. The
specification's stretch row asks for at most 2 nA a bit, which is 512 nA for the 256 bits.

Split by block
--------------

The figures come from the schematic. The testbench was run with ``signoff sim signoff/sram16x16.toml
leak --corner ff --at mode=0 --at vdd=1.45 --at temp=70``, which gives 9.06 nA a bit, and its deck was
split with ``python3 benches/energy_split.py leak RUN/run.sp OUT``, which gives each block a supply
source of its own.

=============================  =============  ===========  ======
Block                          nA a bit       nA in all    Share
=============================  =============  ===========  ======
decoder                        3.55           908          39%
16 write drivers               2.79           715          30%
ctrl                           1.39           356          15%
columns, without drivers       1.31           336          14%
replica                        0.14           36           2%
macro                          9.18           2,351
=============================  =============  ===========  ======

This split was taken with the first macro's cell (RA 1.43/0.15 um, RPD 1.47/0.15 um, PU 0.42/0.17 um). The
picked cell (point 20 of the front) leaks 1.20 nA a bit alone at ff, 1.45 V and 70 C where that cell
leaked 0.37 nA, and the clean-clone CI run of the macro with it gives 10.02 nA a bit with the extracted
column and replica (``signoff run signoff/sram16x16.toml``), 10.02 nA on the schematic as well
(``--schematic``). The blocks other than the columns did not change, so the cell's extra 0.83 nA a bit
accounts for the rise.

The split's total is 1.3% above the testbench's own figure. The difference was not traced, and the
shares are good to that much. The design review puts the cell alone at 0.37 nA a bit (95 nA in all),
so the columns' other 241 nA is the 16 sense stages, about 15 nA each.

Where the current goes
----------------------

The largest single term is the output stage of the 33 wordline drivers. Every unselected wordline is
held low by its driver, whose 2.4 um PMOS is off with the full supply across it, so about 80 um of
PMOS leaks in the decoder. Each write driver holds both bitlines high with WDEN low, and one of its two
2 um NMOS pull-down stacks has only its upper device off, because the lower device follows the stored
data. ctrl holds six 2.0/4.0 um drivers and the precharge NAND at static levels, and each sense stage
has its 1.5 um sense PMOS off with the bitline precharged.

Reaching 2 nA a bit
-------------------

With the picked cell the 256 cells take about 307 nA of the 512 nA that the stretch row allows, so the
periphery must come down from about 2.26 uA to about 200 nA, a factor of more than ten. A cell from
the low-leakage end of the front (point 22 leaks 0.04 nA a bit for 2% more area and the same read
current) would leave the periphery about 500 nA, a factor of about five. The steps below are in order of their share, and none has been made or run:

- Draw the wordline drivers' output PMOS, and the decoder's predecode line drivers, as the kit's
  high-threshold PMOS (``sky130_fd_pr__pfet_01v8_hvt``). This slows the wordline's rise, which the
  access budget can afford in fast mode (2.58 ns against 4.5 ns at ss) but which must be checked in
  low mode.
- Put the write drivers' pull-down stacks off in both legs in standby (gate the lower devices with WDEN
  as well as the data), or lengthen their channels, and check the write margin again.
- Use the high-threshold PMOS and longer channels in ctrl's drivers that are not on the read path (WR,
  WDEN, WCLK, the dummy predecode path).
- Keep the sense PMOS fast, and take its share from a longer channel on the sense stage's output
  inverter instead.

The split has not been taken again with the drawn column and replica; the CI figure above is the macro's total.
