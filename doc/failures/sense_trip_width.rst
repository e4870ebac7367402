Sense trip not raised by a wider PMOS
=====================================

A wider PMOS in the skewed sense inverter hardly moved its trip point. Short NMOS devices in this PDK have a
higher threshold than long ones, so the NMOS side does not weaken in proportion to its width.

The NMOS side is now a stack of two minimum devices, which raises the trip by 30 to 40 mV at every corner of
the unit testbench.
