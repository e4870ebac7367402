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

The read bitlines take the largest share of the read energy, so the search bounds it. The tt deck
ramps one unselected cell storing 0 and one read_sense input from 0 to 1.8 V and integrates the charge,
which gives each candidate's bitline charge Q_cell and the sense stage's Q_sense. The bitline energy
of a read of all 16 bits is

    E_bitline = 16 x 1.8 V x (16 Q_cell + Q_sense + 16 x h x 0.12 fF/um x 1.8 V)

where h is the cell's height (met1 at 0.12 fF/um along the column). It must stay at or under 1.1 pJ, the
share of the 16 read bitlines in the read-energy budget of the architecture.

Recorded run
------------

The front in doc/front.csv and doc/front.png comes from a reduced run, not the full search:

.. code-block:: sh

   python3 -m sizing.search --reuse-start --generations 12

It ran 12 generations (seed 20240611) and stopped on its generation limit, so the adaptive stop
was never reached. Spacing changed by 3 to 41% a generation and the extent ratio ranged from 0.60
to 1.28, while DGD stayed below 0.025 from generation 1 on. The start point's 40-sample runs were read from build/sizing/start (they ran just
before, with the same cell). The full search is ``python3 -m sizing.search`` (``make front``). It
runs the start point's 40-sample benches itself, and at about 75 s a generation on a loaded machine
takes up to about 55 minutes. All figures are schematic (no extraction).

Pick
----

``python3 -m sizing.pick`` takes the points whose leakage is at most 1.6 nA per bit (2 nA with 20%
margin). Among them it picks the knee of read current against area, which is the point farthest
from the line joining the two ends of that set with both axes scaled to 0..1. If no point meets
the leakage budget, the lowest-leakage point is picked. The pick then runs the 40-sample hold
benches at every corner at 0 and 70 C and the 40-sample write bench at snfp 0 C. If the lowest hold
mean less four times the highest hold sigma is below 120 mV, or the write mean less four sigma is
below 140 mV, the next larger point is tried, then the smaller ones.

Point 12 of the recorded front passed on the first try:

=======  =========
Pair     W/L (um)
=======  =========
PD       0.60/0.15
PU       0.42/0.17
AX       0.60/0.15
RA       1.43/0.15
RPD      1.47/0.15
=======  =========

==============================================  ==========
Figure (schematic, build/sizing/pick/point12)   Value
==============================================  ==========
Read current, ss 1.35 V 0 C (nominal)           165.1 uA
Leakage per bit, ff 1.45 V 70 C (nominal)       0.37 nA
Template area                                   5.17 um^2
Hold SNM, lowest mean of 10 groups (fnsp 0 C)   466.1 mV
Hold SNM, highest sigma                         16.6 mV
Hold, lowest mean - 4 x highest sigma           399.8 mV
Write margin mean, snfp 1.35 V 0 C              336.5 mV
Write margin sigma                              31.0 mV
Write, mean - 4 sigma                           212.5 mV
==============================================  ==========

The leakage covers the cell alone. Periphery leakage is added in the macro's own leakage bench.
