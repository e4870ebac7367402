SAE pulse too long
==================

With three L = 0.5 um inverters in the clear path of the RD register, the SAE pulse was 0.88 ns at tt,
which adds directly to the time before precharge restarts.

Two L = 0.35 um inverters give 0.59 ns at tt and 0.47 ns at ff in the ctrl unit testbench, still long
enough for the output latches to capture.
