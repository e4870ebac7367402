Contacts on the periphery tracks
================================

The first drawn column failed drc on two kinds of contact.

Two terminals of one net 0.34 um apart on the same track each got an mcon, 0.17 um apart (ct.2 needs
0.19 um), and two such terminals 0.1 um apart got overlapping mcons (ct.1_b). A terminal close to another of its
net now shares that mcon through an li1 bridge.

The met2 bitlines and straps ended flush with the last via's 0.055 um enclosure, where Magic and KLayout
need 0.085 um in one direction (met2.5, m2.5). The lines now run 0.085 um past their last via.
