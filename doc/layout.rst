Column layout
=============

The column is drawn by one gdstk script under the kit's logic rules. ``make layout`` (or
``python3 layout/draw.py``) reads the bitcell sizes from ``cells/bitcell8t.spice`` and the periphery sizes
from ``cells/read_sense.spice`` and ``cells/write_driver.spice``, and writes ``build/gds/column.gds``.
``make plot`` redraws ``doc/column.png`` from that file.

.. image:: column.png

Bitcell
-------

The bitcell is drawn by ``layout/cell_template.py``, the same template whose ``frame()`` gives the sizing
search its cell area, so the searched area is exactly the drawn pitch. Every coordinate follows from the five
device pairs, and every size in the search's bounds (W 0.42 to 1.50 um, L 0.15 to 0.30 um for each pair)
draws a clean cell.

From the bottom of the cell up you find the VSS rail, the NMOS row, two met1 wordline tracks (RWL, then WWL),
the PMOS row in its n-well and the VDD rail. The NMOS row holds two strips with vertical gates: the write strip
(WBL, AX0, Q, PD0, VSS, PD1, QB, AX1, WBLB) and the read stack (VSS, RPD, RA, RBL). The storage nodes are
cross-coupled in li1, and the gate pads of the pair sit in the gap between the rows. WBL, WBLB and RBL run
vertically on met2, with a VSS and a VDD strap on met2 between WBL and WBLB. Rows are mirrored, so every
rail and every n-well is shared by two rows, and each cell taps its n-well under the VDD rail.

The pitch follows the widest NMOS device (height) and the gate lengths (width). Junctions between devices of
different pairs are always drawn wide enough for unequal widths, so the frame never shrinks when a width grows.

========================================  ===============================
Figure (drawn, current sizes)             Value
========================================  ===============================
Cell width, along the wordlines           4.100 um
Cell height, along the bitlines           3.295 um
Cell area                                 13.509 um2
========================================  ===============================

The sizes are PD 0.60/0.15, PU 0.42/0.15, AX 0.62/0.17, RA 0.90/0.15 and RPD 1.32/0.15 um (point 20 of the
front). The read stack sets the height, because RPD is the widest device.

Column floorplan
----------------

The column is exactly one cell wide (4.100 um) and 93.28 um tall, 382.4 um2 in all, so sixteen columns tile
at the cell pitch. From the bottom up it holds write_driver, read_sense and the array. Each periphery block is
folded into slices of the cell's width.

==============  ===================================================================
Slice           Devices
==============  ===================================================================
write_driver 3  clock phase inverters (CLKB, CLKP) and the data input inverter
write_driver 2  master latch: two transmission gates and two inverters
write_driver 1  slave latch: two transmission gates and two inverters
write_driver 0  WBL and WBLB drivers
read_sense 2    latch input gate, hold feedback and output inverter
read_sense 1    skewed sense inverter and the latch enable inverter's PMOS
read_sense 0    precharge, keeper and the latch enable inverter's NMOS
array           16 cells in mirrored rows, a substrate tap row every 4 rows
==============  ===================================================================

Row 0 of the array is next to read_sense 0. A tap row holds a substrate tap under a met1 VSS strip and joins
the rails of the two rows beside it, so no NMOS device is more than two cell rows from a substrate tap (Magic's
LU.2 latch-up rule allows 15 um). Every slice has its own substrate tap under its VSS rail and its own n-well
tap under its VDD rail.

Each slice has one NMOS and one PMOS diffusion row with vertical gates. Every net of the slice has its own met1
track in the channel between the rows, listed in ``layout/column.py``. Gates reach their track through a poly
pad and li1, and junctions through an li1 stub. Sources on a supply run into the tap strip beside their row.
The script checks that no stub or pad of one net crosses one of another net before it draws the channel. Two
transmission gates driven by complementary clocks can't both reach their tracks when their NMOS and PMOS gates
share an x, so the PMOS half of each latch is placed one gate to the right of the NMOS half.

Nets that span slices (SO, SAE and SAEB in read_sense, SB, SF, MB, CLKB, CLKP and DI in write_driver) rise on
met2, in the lanes between the bitlines and straps or on a bitline's own x below the slice where that bitline
ends. The bitlines drop on met2 to their tracks (RBL to read_sense 0 and 1, WBL and WBLB to write_driver 0),
and the supply straps meet every slice's rails.

Ports
-----

=======================  ========  ======================================
Port                     Layer     Where
=======================  ========  ======================================
WWL0 to WWL15            met1      write wordline track of each row
RWL0 to RWL15            met1      read wordline track of each row
WCLK, D, WDEN            met1      write_driver tracks (WCLK is CLK)
PRE_B, SAE, Q            met1      read_sense tracks
VDD, VSS                 met2      supply straps at the top of the array
=======================  ========  ======================================

Every label is placed in the top cell.

Verification
------------

``signoff run signoff/column.toml`` was run on the column drawn from the current sizes and ended with SIGNOFF
PASS. It checks the following.

=====================  ======================================================================
Check                  Result
=====================  ======================================================================
drc                    no error in the kit's KLayout deck and in Magic's full rules
lvs                    Magic and netgen match the layout to cells/column.spice and its leaves
pex                    Magic extracts capacitance only; column.wiring_fF is 157.5 fF
column_rw              0 bit errors at tt 1.8 V 27 C, ss 1.62 V -20 C and ff 1.98 V 85 C
fault                  the planted missing bitline mcon fails lvs
=====================  ======================================================================

The column_rw testbench drives every port through sky130_fd_sc_hd__inv_2 gates, writes 0 into row 5 and reads
it, then writes 1 and reads it, on the extracted netlist. The extracted wire capacitance of the bitlines,
summed from ``build/extracted/column.spice``, is 14.3 fF on RBL, 17.9 fF on WBL and 15.6 fF on WBLB. The
critical-path level still estimates 6.61 fF for each bitline of its cut columns (met1 at 0.12 fF/um over 16
cell heights), about half of what the extraction finds. SAE carries 4.9 fF of wire inside the column because
it rises through all three read_sense slices.

The clean result for other sizes was checked with ``signoff run signoff/column.toml --only drc`` on columns drawn
at the lower and upper corners of the search's bounds and at six random points inside them, and on three columns
abutted side by side at the current sizes, both corners and one mixed point. The slices are
sized for the narrowest cell the bounds allow (4.06 um), and the script stops with an error if one does not fit.
LVS was also run, with ``signoff run signoff/column.toml --only drc,lvs`` in a scratch copy whose bitcell netlist
held the new sizes, at both corners of the bounds and at PD 1.02/0.15, PU 0.42/0.30, AX 0.55/0.22, RA 1.50/0.15
and RPD 0.60/0.27 um, and matched each time. A pull-up drawn as the high-threshold PMOS (the hvtp layer) was checked
for drc, not lvs.

The bitcell's netlist keeps the junction areas and perimeters that the pick writes, which are not the drawn ones
(the extraction gives PD 0.1005 and 0.1515 um2 where the netlist has 0.174 um2). ``cell_template.junctions()``
returns the drawn values for any sizes, and they equal Magic's extraction at the current sizes. Benches on the
extracted column use the drawn values.
