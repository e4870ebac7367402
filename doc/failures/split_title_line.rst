Supply split with every block unpowered
=======================================

The first run of ``benches/energy_split.py`` gave 0.004 pJ for the whole macro. The script had put its
``.global`` line for the block supplies at the top of the deck, where ngspice reads it as the title, so
the block supply nets stayed local to each subcircuit and floated.

The line now follows the title, and the split's total equals the energy testbench's figure. The test of
the script checks that the title stays first.
