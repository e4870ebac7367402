Unknown-value test on a concatenation in Icarus
===============================================

The first run of the self-test controller's testbench counted one access out of sequence and one cycle with
unknown outputs in every run, although every bit of the signals it tested was 0 or 1. Icarus 13 returns 1
from ``$isunknown`` when its argument is a concatenation, even of fully known variables (``$isunknown({a, b})``
with both at 0 gives 1), while the same call on each part alone gives 0.

The testbench now counts unknown bits with its own function, which tests every bit against 0 and 1 in turn,
and calls ``$isunknown`` nowhere.
