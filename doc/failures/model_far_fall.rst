Model blind to the far column's falling output
==============================================

With the drawn column's compact sense stage and the smaller latch devices, the model's error against
the transistors rose from about 4% to 7.1% at ss, 1.62 V and 85 C and 8.2% at ss, 1.35 V and 0 C, near
the 10% of model_fast and model_low. The access deck takes the slowest Q bit, and that was the drawn
column's Q falling (2.941 ns at ss, 1.62 V, 85 C, against 2.711 ns for the cut columns). Its latch node
charges through the drawn wire of SAEB and LAT, 0.23 ns slower than a cut column's. The read row
testbench timed SAE_REQ to Q only on a cut column's falling Q, a cut column's rising Q and the drawn
column's rising Q, so T_SAE_Q missed the slowest bit.

The read row testbench now also reads row 14, whose word drives the drawn column's Q low, and T_SAE_Q
is the slowest of the four. The model's read current was also taken with the bitline held at VDD, where
the keeper carries nothing, and it is now the replica cells' net current against their keeper averaged
over the swing down to the trip. At ss, 1.62 V and 85 C the model's error fell from 7.1% to 1.1%
(``signoff sim signoff/sram16x16.toml access --corner ss --at mode=1 --at vdd=1.62 --at temp=85``,
extracted column and replica).
