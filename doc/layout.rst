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
search its cell area. Every coordinate follows from the five device pairs, and every size in the search's
bounds (W 0.42 to 1.50 um, L 0.15 to 0.30 um for each pair) draws a clean cell.

From the bottom of the cell up you find the VSS rail with the cell's substrate tap under it, the NMOS row, two
met1 wordline tracks (RWL, then WWL), the PMOS row in its n-well and the VDD rail with the cell's n-well tap.
The write strip runs along the row with vertical gates (WBL, AX0, Q, PD0, VSS, PD1, QB, AX1, WBLB). The read
stack stands on end beside WBLB, with its gates across it: from the VSS edge up come the RBL junction, RA, RN,
RPD and the stack's VSS contact. The RPD gate rises on the stack's left side to a pad on the RWL track, where
QB reaches it in li1, and the RA gate leaves on its right side to a pad near the VSS edge, from which an li1
riser takes it up to the RWL track. The stack's VSS contact drops to the rail in met1, clear of the WBLB via's
landing, and the rail stops short of the RBL contact.

Rows are mirrored in pairs about their VSS edge, and row 0 is flipped, so every VSS edge of the array lies
between two rows and both ends of the array are VDD edges. The RBL junction is centred on the VSS edge, so the
two RA devices of a pair share one drain, and each cell draws half of its contact stack (licon, li1, mcon, a
met1 landing, via1, a met2 landing and via2) up to the met3 read bitline, which the column draws over the
eight stacks. WBL and WBLB run on met2 with a VSS and a VDD strap between them, and nothing else runs on met3.

The height follows the write strip's widest device, which must clear the substrate tap, and the read stack's
length. The width follows the gate lengths and the read stack's widest device. Junctions between devices of
different pairs are always drawn wide enough for unequal widths, so the frame never shrinks when a width grows.
The column is as wide as the wider of the cell and its periphery, whose slices are drawn for a 4.50 um pitch, so
a narrower cell is widened at its right edge to that pitch. The search's area is the cell's own frame.

========================================  ===============================
Figure (``make layout``, current sizes)   Value
========================================  ===============================
Cell, own frame                           4.030 x 2.815 um (11.344 um2)
Column pitch                              4.500 um
Cell height, along the bitlines           2.815 um
========================================  ===============================

The sizes are PD 0.48/0.16, PU 0.42/0.27, AX 0.47/0.18, RA 0.45/0.16 and RPD 0.55/0.15 um (point 5 of the
front, picked by read-bitline energy).

Column floorplan
----------------

The column is 4.500 by 79.085 um over every layer (the layout record, ``doc/layout_figures.csv``), one pitch wide, so sixteen columns tile at the pitch. From
the bottom up it holds write_driver, read_sense and the array. Each periphery block is folded into slices of the
cell's width.

==============  ==================================================================  ==============================
Slice           Devices                                                             Tracks, from the NMOS row
==============  ==================================================================  ==============================
write_driver 3  clock phase inverters (CLKB, CLKP) and the data input inverter      CLKB CLK CLKP D DI
write_driver 2  master latch: two transmission gates and two inverters              MF M DI MB CLKP CLKB
write_driver 1  slave latch: two transmission gates and two inverters               SF S MB SB CLKB CLKP
write_driver 0  WBL and WBLB drivers                                                WDEN WBL SB SF WBLB
read_sense 2    latch enable inverter (XEP, XEN)                                    SAE SAEB
read_sense 1    latch input gate, hold feedback and output inverter, upside down    SO LAT Q, SAE and SAEB
read_sense 0    precharge, keeper and skewed sense inverter                         SO PRE_B RBL
array           16 cells in mirrored rows                                           RWL and WWL of each row
==============  ==================================================================  ==============================

Row 0 of the array is next to read_sense 0. Every cell taps the substrate under its VSS rail and its n-well under
its VDD rail, and every slice has a substrate tap under its VSS rail and an n-well tap under its VDD rail. A cell's
n-well and its well tap's NSDM end at its VDD edge, where the mirrored row carries them on; above the array's top
edge the column carries the n-well 0.18 um and the tap's NSDM 0.125 um past the edge. Two
slices that face each other with the same kind of tap overlap until their taps and rails coincide, and share them:
read_sense 0 and 1 share a substrate tap, and read_sense 1 and 2 share an n-well tap.

Each slice has one NMOS and one PMOS diffusion row with vertical gates. Every net of the slice has a met1 track in
the channel between the rows, listed in ``layout/column.py``, and two nets whose runs along the channel stay
apart may share a track (SAE and SAEB in read_sense 1). Gates reach their track through a poly pad and li1, and
junctions through an li1 stub. A gate longer than the minimum (the keeper's 0.5 um) narrows to the minimum poly
width past its endcap. Sources on a supply run into the tap strip beside their row. Before it draws the channel,
the script checks that no stub or pad of one net comes within the li1 or poly spacing of one of another net or of
a supply contact, and that no two nets on one track meet. Two transmission gates driven by complementary clocks
can't both reach their tracks when their NMOS and PMOS gates share an x, so the PMOS half of each latch is placed
one gate to the side of the NMOS half. A slice can be placed upside down, with its NMOS row on top.

The sense stage's bitline devices (XPRE, XKEEP, XSP, XSN1, XSN2) all sit in read_sense 0, right under the array,
so RBL comes down on met3 once, to the top track of that slice. SO leaves read_sense 0 on its bottom track, and
read_sense 1 is upside down, so SO lands on the top track of that slice after the shortest rise. SAE and SAEB
share the bottom track of read_sense 1, and the latch enable inverter has a slice of its own below. No SAE track,
riser or pad lies beside SO.

Nets that span slices rise on met2, in the lanes between the bitlines and straps or on a bitline's own x where
that bitline is absent:

=====================  ===============================================================
Net                    Riser
=====================  ===============================================================
SO                     RBL's x, from read_sense 0 to read_sense 1, below the met3 drop
SAEB                   RBL's x, from read_sense 1 to read_sense 2, 0.88 um below SO's
SAE                    free lane 1, between the VDD strap and WBLB
SB, SF, MB             free lanes 0, 1 and 2 in write_driver
CLKB, CLKP, DI         the WBL, RBL and WBLB columns below write_driver 0
=====================  ===============================================================

WBL and WBLB run on met2 from the array to their tracks in write_driver 0, and the supply straps meet every
slice's rails.

Sense stage capacitance
-----------------------

The table gives the wire capacitance of the sense stage's nets before and after read_sense was folded into the
slices above. Each figure is the sum of every C element that touches the net in the Magic extraction
(capacitance only) of the drawn column or replica, written by ``signoff extract signoff/column.toml column`` and
``signoff extract signoff/replica.toml replica``. Before is the drawing of commit 7b38a5c, after is this one.

=======================================  ===========  ==========
Net                                      Before (fF)  After (fF)
=======================================  ===========  ==========
RBL, whole                               10.37        8.39
RBL, outside the array                   3.64         1.66
SO (xsense_so)                           4.65         2.22
SO to SAE                                1.27         0.02
SAE                                      4.64         1.76
SAEB (xsense_saeb)                       4.26         1.43
LAT (xsense_lat)                         1.66         1.44
Q                                        1.40         1.70
replica rblr, whole                      10.40        8.71
replica rblr, outside the array          3.51         1.81
replica det                              7.10         3.96
=======================================  ===========  ==========

The parts outside the array were measured on copies of the column and the replica whose met3 bitline is cut
0.3 um below the lowest cell contact and whose sense stage (or detector) takes the bitline under another name,
so the extraction reports the array's part and the periphery's part apart. Those copies are not kept in the
project. With its four gates (XEP, XEN, XTN, XFP2) at 0.68 fF each, the gate estimate of
``cells/make_levels.py``, SAE carries 4.48 fF per column.

SO is still 2.22 fF, above the 1.5 fF that was aimed for. Its net spans four device rows in two slices: the
sense inverter and keeper in read_sense 0 and the latch input gate in both rows of read_sense 1. On another such
copy, with the riser taken out and the latch input gate's SO renamed, the part in read_sense 0 extracts to
0.96 fF and the part in read_sense 1 to 0.82 fF, so the riser and the track runs to it, about 3 um of metal, add
0.44 fF. The kit's Magic rules count side coupling up to 8 um away (sidehalo 8), so no choice of lane takes much
of that off. Q grew from 1.40 to 1.70 fF because the PMOS row of read_sense 1 now runs the other way from its
NMOS row, which keeps LAT's track short and puts XFP1's Q gate at the far end of the row.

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

``signoff run signoff/column.toml`` checks the following. In the clean-clone CI of commit 175bb48 it ended with
SIGNOFF PASS on the present drawing, and the figures below come from that run.

=====================  ======================================================================
Check                  Result
=====================  ======================================================================
drc                    no error in the kit's KLayout deck and in Magic's full rules
lvs                    Magic and netgen match the layout to cells/column.spice and its leaves (173
                       devices and 40 ports)
pex                    Magic extracts capacitance only; column.wiring_fF is 146.0 fF
column_rw              0 bit errors at tt 1.8 V 27 C, ss 1.62 V -20 C and ff 1.98 V 85 C
fault                  the planted missing bitline mcon fails lvs
=====================  ======================================================================

Neither rule deck that ``signoff`` runs here checks the implants' enclosure of diffusion and tap (the kit's
nsd.5a and psd.5a, 0.125 um). ``tests/test_implant_enclosure.py`` checks it on the column and the replica drawn
at the picked sizes, at both corners of the sizing search's bounds and at one mixed point, and finds no miss.

The fault's patch (tests/faults/bitline_mcon.patch) removes the mcon of the write bitlines' contacts and of
the RBL contact stack, and ``signoff extract signoff/column.toml column`` on a patched copy reports unmatched nets.

The column_rw testbench drives every port through sky130_fd_sc_hd__inv_2 gates, writes 0 into row 5 and reads
it, then writes 1 and reads it, on the extracted netlist. The read bitline of the present drawing carries 14.72 fF,
8.33 fF of it wire, in the split by net of the energy testbench (the read-energy note, attempt 7). The write
bitlines' wire was last summed on an earlier drawing (15.23 fF on WBL and 13.71 fF on WBLB) and not again.

The clean result for other sizes was checked with ``signoff run signoff/column.toml --only drc`` on columns drawn
at the lower and upper corners of the search's bounds and at six random points inside them, and on three columns
abutted side by side at the current sizes, both corners and one mixed point, all on earlier drawings. The
read_sense slices needed the whole 4.66 um of the cell of that time and write_driver 0 needs 4.05 um, while the
lower corner of the bounds draws a 3.72 um cell, so the script stops there with an error.
LVS was also run, with ``signoff run signoff/column.toml --only drc,lvs`` in a scratch copy whose bitcell netlist
held the new sizes, at both corners of the bounds and at PD 1.02/0.15, PU 0.42/0.30, AX 0.55/0.22, RA 1.50/0.15
and RPD 0.60/0.27 um, and matched each time. A pull-up drawn as the high-threshold PMOS (the hvtp layer) was checked
for drc, not lvs.

The bitcell's netlist keeps the junction areas and perimeters that the pick writes, which are not the drawn ones
(the extraction gives PD 0.1005 and 0.1515 um2 where the netlist has 0.174 um2). ``cell_template.junctions()``
returns the drawn values for any sizes, and they equal Magic's extraction at the current sizes. Benches on the
extracted column use the drawn values.
