Latch setup out of reach of its sweep
=====================================

To take capacitance off the read bitline and off SAEB, the sense inverter's PMOS (XSP) and the latch's pass
PMOS (XTP) were first cut to 0.42 um. At ss, 1.62 V and -20 C every one of the 40 read_margin samples then
failed: even the longest lead of the setup sweep (225 ps) left the second latch holding its old value, because
SO now charged itself and the open latch through a 0.42 um PMOS, and the testbench stops when its steps do not
bracket the latch's setup time.

Both were set back to 0.84 um, still below the 1.5 um of the earlier sense inverter. With them the latch's setup
is 101 ps and the read margin 1,333 ps at ss, 1.62 V and -20 C (``signoff sim signoff/sram16x16.toml read_margin
--corner ss --at mode=1 --at vdd=1.62 --at temp=-20 --samples 0 --schematic``). The replica's detector PMOS
(XDETP) follows the sense inverter's, so the detector's trip still tracks the sense trip.
