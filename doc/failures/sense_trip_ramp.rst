Sense trip read low on a fast ramp
==================================

The sense trip of the read stage first came out at 0.66 V at ss, 1.62 V and -20 C, against 0.83 V from a DC
sweep. It was measured on a 10 ns ramp of the read bitline. Near the trip the skewed inverter carries about a
microampere, so its output lagged the ramp by about 170 mV.

The trip is now taken from a DC sweep of a bare sense stage in the unit testbench, and the rbl testbench
ramps its trip copy over the whole transient (220 ns in fast mode), which keeps the lag to a few millivolts.
