Clock to read wordline at the edge of its budget
================================================

The first control and decoder took 1.58 ns from CLK to RWL at ss, 1.62 V and -20 C, against 1.6 ns in the
access budget.

The clock buffer, the register's slave pass gate and master inverter, the mux and the predecoders (NAND2
1.2 um, line driver 1.2/2.4 um) were made stronger, and the RD register now stores the inverted read enable,
which removes one buffer stage. The delay is 1.43 ns in the ctrl unit testbench at the same corner.
