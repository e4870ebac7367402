Model testbench ran low mode in fast mode
=========================================

The first low-mode runs of the model testbench gave a transistor access of 4.21 ns at ss, 1.35 V and 0 C,
where the access testbench gives 4.58 ns at the same condition. The testbench builds each deck from the
corner's header (``.param vdd`` and ``.param mode`` from sign-off) followed by the block testbench, and the
block testbenches keep their own ``.param mode=1`` default. ngspice takes the last definition, so every
block and the critical path ran with MODE high at 1.35 V, and the model was compared with a fast-mode
macro at the low supply.

``model/characterise.py`` now drops the testbench's own definition of every parameter that the header
sets, and refuses a header that sets no supply or mode. A test covers both. After the fix the transistor
access at ss, 1.35 V and 0 C is 4.58 ns, equal to the access testbench's, and the model's error there is
3.9%. The fast-mode runs were not affected, because their header and default agree.
