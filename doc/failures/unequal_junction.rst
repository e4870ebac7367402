Diffusion step at a junction of unequal widths
==============================================

In the read stack the wider RPD diffusion (1.47 um) ran across the uncontacted joint to the edge of the
narrower RA gate (1.43 um), so its corner touched RA's poly endcap. Magic reported poly.4 (poly to diffusion,
0.075 um).

The wider device's diffusion now stops 0.075 um short of the narrower gate, and a junction between unequal
widths is at least 0.325 um long, so the wider device still overhangs its own gate by 0.25 um (poly.7). The
bitcell always draws these junctions at that length, so its frame does not shrink when two widths become equal.
