Bitcell sizing
==============

The widths and lengths of the 8T bitcell come from a multi-objective search (NSGA-II, as in
"Automated generation of the optimal performance trade-offs of integrated inductors", Section II-A)
that simulates every candidate in ngspice at the kit's corners. The search records a front of
non-dominated cells, and a written rule picks one of them for cells/bitcell8t.spice.

Variables and bounds
--------------------

Each of the five device pairs has its own width and length on a 0.01 um grid.

============  ==========================  ==============
Pair          Devices                     Bounds (um)
============  ==========================  ==============
PD            PD0, PD1                    W 0.42 to 1.50, L 0.15 to 0.30
PU            PU0, PU1                    W 0.42 to 1.50, L 0.15 to 0.30
AX            AX0, AX1                    W 0.42 to 1.50, L 0.15 to 0.30
RA            RA                          W 0.42 to 1.50, L 0.15 to 0.30
RPD           RPD                         W 0.42 to 1.50, L 0.15 to 0.30
============  ==========================  ==============

Objectives and constraints
--------------------------

================  ========================================================  ==========
Figure            Condition                                                 Direction
================  ========================================================  ==========
Read current      RBL current of one column, ss 1.35 V 0 C, RWL and RBL     maximise
                  at VDD, selected cell and 15 unselected cells storing 0
Leakage per bit   all supply and bitline current of a cell storing 0,       minimise
                  ff 1.45 V 70 C, every wordline low, bitlines high
Area              width times height of layout/cell_template.py             minimise
Hold SNM          smaller butterfly lobe, 1.35 V, every corner, 0 and 70 C  nominal - 5 sigma >= 140 mV
Write margin      WBL trip writing 0, snfp 1.35 V 0 C                       nominal - 5 sigma >= 160 mV
================  ========================================================  ==========

The search simulates the nominal cell only. Because the nominal cell is symmetric, the unselected
cells' current is taken as 15 times that of one unselected cell, and writing 1 gives the same trip
as writing 0. The sigma of each constraint is scaled from the start point (the provisional cell:
PD 0.60/0.15, PU 0.42/0.15, AX 0.60/0.15, RA = RPD 0.84/0.15). Its 40-sample hold and write runs
(signoff sim, mismatch) give sigma at each condition, and a 10 mV threshold shift on each storage
device (through a gate source) gives that device's sensitivity. A candidate's sigma is the start
sigma times the ratio of the root-sum-square of sensitivity over sqrt(W L) between the candidate
and the start point (Pelgrom's law). Feasible cells beat infeasible ones, and among infeasible cells
the smaller summed violation wins.

Each generation runs one ngspice deck per corner, holding every individual as its own subcircuit,
so the models load once per corner. The population is 32 and the seed is fixed.

Stopping
--------

The search stops after at most 40 generations, or earlier once the front has settled over a window of
the last five generations ("Automated generation of the optimal performance trade-offs of integrated
inductors", Section II-E, equation 1). The three metrics are taken on the feasible first front, with
each objective scaled to the range of the first feasible front, and the front counts as settled when
all three hold over the whole window.

=================  ==========================================  =========
Metric             Rule over the last five generations         Threshold
=================  ==========================================  =========
Spacing            standard deviation over mean                0.19
Extent ratio       distance from 1, every generation           0.05
DGD                every generation                            0.01
=================  ==========================================  =========

The thresholds follow from the population of 32.

- Spacing is itself a standard deviation of nearest-neighbour distances, and an estimate of a standard
  deviation from n points scatters by about 1/sqrt(2(n - 1)) of its value, which is 0.127 for n = 32. A
  front that has stopped moving still reshuffles its members, so spacing is allowed 1.5 times that
  scatter (0.19) before the front counts as moving.
- DGD is the mean distance of the new front from the old one. If every member moves by d, DGD reads
  about d/sqrt(n). A settled front moves each member by less than a third of the neighbour spacing
  (about 1/sqrt(n) of the range), which gives 1/(3n), about 0.01.
- The extent ratio compares the volume spanned by the new front with that of the old one, and 5% of
  that volume is the smallest change that a member leaving or joining at a corner makes.

A generation whose feasible front has fewer than two points breaks the window. The first rule, which
asked spacing to change by less than 5% from one generation to the next, never fired on a 12-generation
run because spacing moved 3 to 41% a generation by reshuffling alone. The pytest cases run the rule on
synthetic fronts: a simplex lattice that converges geometrically fires at generation 9 in both orders of
the objectives, and fronts that keep advancing, keep spreading or keep reshuffling never fire.

Read-bitline energy
-------------------

The read bitlines take the largest share of the read energy, so the search bounds the part of it that the
cell sets. The tt deck ramps one unselected cell storing 0 and one read_sense input from 0 to 1.8 V and
integrates the charge, which gives each candidate's bitline charge Q_cell and the sense stage's Q_sense. Each
cell of the search carries the junctions that ``cell_template.junctions()`` draws, so a candidate's RA drain is
its half of the RBL junction that it shares with the mirrored row. The bound is

    16 x 1.8 V x (16 Q_cell + Q_sense) <= 16 x (1.8 V)^2 x 9.5 fF = 0.492 pJ

that is, the cells and the sense stage may load each bitline with 9.5 fF, the read-energy budget's 14.5 fF
less the 5 fF of wire that it allowed. The wire is the layout's and the cell can't change it, so it stays out
of the bound. The energy of a read of all 16 bits, written for every point as bitline_pj, adds the track:

    E_bitline = 16 x 1.8 V x (16 Q_cell + Q_sense + (16 x h x 0.146 fF/um + 1.78 fF) x 1.8 V)

where h is the cell's height. The 0.146 fF/um is the extracted met3 track over the array (6.61 fF over the
16 cells of the drawn column, with their eight RBL contacts, extracted alone by Magic), and 1.78 fF is its run
below the array to the sense stage (the rest of the 8.39 fF that the column's extraction gives RBL).

Recorded run
------------

The front in doc/front.csv and doc/front.png comes from the whole search, run with the drawn cell's junctions,
the met3 track's capacitance and the bound on the cells' and sense stage's share of the bitline:

.. code-block:: sh

   python3 -m sizing.search --jobs 3 --reuse-start

``--reuse-start`` read the start point's 40-sample hold and write runs from ``build/sizing/start``, where the
same command without it had written them a few runs before. The search ran all 40 generations (seed 20240611,
1,280 cells simulated) in 866 s with three parallel runs, and the stop rule did not fire. In the windows that
end at generations 35 to 39 the spread of spacing was between 0.04 and 0.12, inside its 0.19, but the extent
ratio stayed 0.096 to 0.098 from 1 (its limit is 0.05) and DGD reached 0.027 to 0.13 (its limit is 0.01), so the
front was still moving at its edges when the generation limit ended the search. An earlier run with the bound
on the whole bitline's energy at 0.75 pJ found no feasible point, because the drawn track alone takes about
8.3 fF of the 14.5 fF that the bound allowed. All figures are schematic.

The search's front is worth its cost. ``python3 -m sizing.hypervolume --jobs 3`` simulated a seeded random
sample of as many cells (1,280, seed 20240612, uniform on the search's grid and bounds) and took its feasible
front (39 points, in doc/front_random.csv). With the objectives of both fronts scaled to the range of their union
and the reference point at 1.1 on each axis, the search's front has a hypervolume of 1.130 and the random
sample's 0.815 ("SIDe-O toolbox for surrogate-based design and optimization of integrated inductors",
Section 3.3, compares fronts the same way).

Pick
----

``python3 -m sizing.pick`` takes the points whose leakage is at most 1.6 nA per bit (2 nA with 20%
margin) and tries them in the order of their read-bitline energy, lowest first. Points within 2% of each
other's energy are tried in the order of their read current, highest first. If no point meets the leakage
budget, the points are tried by leakage. The read energy is the macro's binding limit, and access has
time to spare in both modes (the read margin page), so a cell's read current is worth less than its
bitline's charge. The pick runs the 40-sample hold benches at every corner at 0 and 70 C and the 40-sample
write bench at snfp 0 C on each point in turn, and takes the first whose lowest hold mean less four times
the highest hold sigma is at least 120 mV and whose write mean less four sigma is at least 140 mV.

An earlier rule took the knee of read current against area. On the front searched with the drawn track it
picked point 20 (RA 0.80/0.15 um, RPD 1.04/0.15 um, 94.5 uA at ss 1.35 V 0 C), whose bitlines take about
0.16 pJ more than the narrowest read stack's for a read current that access does not need.

Point 5 of the recorded front came first in the order (its energy lies within 2% of the lowest, and it has the
highest read current of those points) and passed on the first try:

=======  =========
Pair     W/L (um)
=======  =========
PD       0.48/0.16
PU       0.42/0.27
AX       0.47/0.18
RA       0.45/0.16
RPD      0.55/0.15
=======  =========

==============================================  ==========
Figure (schematic, build/sizing/pick/point5)    Value
==============================================  ==========
Read current, ss 1.35 V 0 C (nominal)           41.8 uA
Leakage per bit, ff 1.45 V 70 C (nominal)       0.024 nA
Cell area, own frame                            11.34 um^2
Read-bitline energy of a word (estimate)        0.787 pJ
Hold SNM, lowest mean of 10 groups              433.5 mV
Hold SNM, highest sigma                         19.9 mV
Hold, lowest mean - 4 x highest sigma           354.1 mV
Write, mean - 4 sigma (snfp 1.35 V 0 C)         224.8 mV
==============================================  ==========

The leakage covers the cell alone. Periphery leakage is added in the macro's own leakage bench.
