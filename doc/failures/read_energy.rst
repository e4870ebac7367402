Read energy over the specification's limit
==========================================

The first complete macro takes 4.12 pJ for the read of the all-zeros word after the all-ones word at tt,
1.8 V and 27 C (energy testbench, schematic), against the specification's 3 pJ. A copy of the macro with
one supply source for each block (the same testbench, run once at tt) splits the cycle's charge as follows.

============================  ==============  ===============
Block                         Charge (pC)     Energy (pJ)
============================  ==============  ===============
16 columns                    1.28            2.30
of which 16 write drivers     0.22            0.40
ctrl                          0.67            1.20
decoder                       0.22            0.40
replica                       0.11            0.21
============================  ==============  ===============

Three causes stand out. Every write driver clocks its D register in every cycle, reads included, which
costs 0.4 pJ that the budget does not hold. The columns without their write drivers take 1.9 pJ against
1.5 pJ budgeted for bitlines, sense stages and latches, because the read stack picked from the front
(RA 1.43 um, RPD 1.47 um) loads each read bitline with 16 wide drains. ctrl spends 1.2 pJ against a budget
of 0.5 pJ in its clock buffer, the CLKD chain and the PRE_B, SAE and RD drivers.

The fix is not made yet. The planned order is a clock gated by the registered write enable for the D
registers, an energy objective (or a read-stack width bound) in the sizing search, and a smaller CLKD
chain and PRE_B driver in ctrl. The row stands in ``signoff/pending`` with its figure until then.
