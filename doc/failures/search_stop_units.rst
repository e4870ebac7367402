Stop rule measured in the units of a one-point front
====================================================

The search takes the units of its stop rule (the span and low end of each objective) from the first
generation that has a feasible front. With the read-bitline energy bound at 0.75 pJ, only one cell of the
first generation was feasible, so every span was zero and the search fell back to a unit of 1e-9 of the
objective. Spacing then read about 1e9 and DGD about 1e7 in every generation, and the rule could never
fire. The run was stopped at generation 25.

The units are now taken from the first front that has at least two points and a span in every objective
(``objective_scale`` in the search, with a test of a one-point front, a front that shares a value and two
spread fronts in both orders). Generations before that front do not enter the stop rule's window.
