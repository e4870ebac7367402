Contacts on the periphery tracks
================================

The first drawn column failed drc on two kinds of contact.

Two terminals of one net 0.34 um apart on the same track each got an mcon, 0.17 um apart (ct.2 needs
0.19 um), and two such terminals 0.1 um apart got overlapping mcons (ct.1_b). A terminal close to another of its
net now shares that mcon through an li1 bridge.

The met2 bitlines and straps ended flush with the last via's 0.055 um enclosure, where Magic and KLayout
need 0.085 um in one direction (met2.5, m2.5). The lines now run 0.085 um past their last via.

Once the periphery was folded to the cell's width, the PMOS diffusion and the n-well tap of each slice sat
0.135 um from the slice's edge, inside the 0.18 um that the n-well must overlap them (diff/tap.8, diff/tap.10
in Magic). Every slice now keeps 0.18 um between its edge and its diffusion.

Three columns abutted side by side then failed nsdm.1 and psdm.1, because each tap's implant stopped 0.055 um
short of the column's edge and met its neighbour's 0.11 um away. The tap implants now run to the column's
edges, where they merge with the neighbour's.
