Precharge restarting before the latches closed
==============================================

PRE_B first fell together with RD, about two gate delays before SAE fell. Precharge could then restore a
discharged read bitline while the output latches were still open, and a latch could take the restored level.

PRE_B is now NAND of the inverted RD and the inverted SAE, so it falls only after SAE has fallen (0.11 ns
later at ff, 1.98 V and 85 C, in the ctrl unit testbench).
