Poly notch at the bitcell's inverter gates
==========================================

The first drawn bitcell joined each inverter's NMOS and PMOS gates with a poly line as narrow as the shorter of
the two gates (0.15 um against the pull-up's 0.17 um). The storage-node gate pad met that line 55 nm below
the wider pull-up gate's endcap, and both KLayout and Magic reported poly.2 (0.21 um spacing) in the notch.

The joining line is now as wide as the longer gate and runs between the two endcaps, so the pad meets a
straight edge.
