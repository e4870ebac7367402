Leakage sign inverted in the search
===================================

The first evaluator of the sizing search read the standby current of the column with the sign of the
source current, so minimising it would have favoured the leakiest cells.

The sign was corrected before any search generation used it.
