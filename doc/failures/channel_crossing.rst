Crossing gates in the write driver's channel
============================================

In the first gate-matrix arrangement of write_driver the NMOS and PMOS halves of each transmission gate shared
an x. The master's input gate needs CLKB below CLKP in the channel and its hold gate needs the reverse, so no
track order could reach both without a crossing in poly. The layout script found the crossings with its
channel check before drawing.

The PMOS half of the register is now placed one gate to the right of the NMOS half, and the track order in
``layout/column.py`` was chosen so that every NMOS-side pad and stub ends below every PMOS-side one it overlaps.

When the bitline drivers were folded into their own slice, the PMOS strips first ran BLP2 (gate SB) before BLP1
(gate WDEN), opposite to the NMOS stack's WDEN over SB, and no track order was free of crossings. The PMOS
strips now take the NMOS stack's gate order.
