Replica tap too slow once drawn
===============================

The first drawn replica kept the schematic's chain (four 0.42/0.25 um inverters, fast tap after two stages,
low tap after four) and its minimum pass gates and buffer. On the extracted netlist the fast tap came to
1637 ps and the low tap to 3748 ps at ss (1.62 V -20 C and 1.35 V 0 C), against 806 ps and 1672 ps on the
schematic and an upper end of 910 ps and 2370 ps. The drawn gate-matrix tracks put 2 to 4.5 fF on every
chain node, where the schematic had estimated 0.3 to 0.5 fF, and the weak long-channel stages and the
minimum pass gates slowed by about two times. Minimum-length chain stages alone brought the fast tap to
1008 ps, and wider pass gates and buffer to 934 ps, both still over the limit.

The fast tap now takes the detector output straight to the multiplexer, and the low tap follows two
minimum-length inverters (0.42/0.15 and 0.84/0.15 um). The pass gates are 0.84 um and the buffer has
0.84/1.68 um and 1.68/3.36 um stages. The fast tap is 651 ps and the low tap 1561 ps on the extracted
netlist of the replica as now drawn, in slices of the cell's width, at the same corners. The replica design
note gives every corner.
