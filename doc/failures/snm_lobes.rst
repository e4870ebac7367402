Noise margin measured past the stable points
============================================

The first butterfly measurement searched each lobe past the points where the two transfer curves meet, and
overstated the margin. The first hold sweep also stopped at 0.999 of the supply, which hid a lobe that closes
at the sweep end and returned 0 mV.

Each lobe is now bounded by the crossings of the two curves, a sweep end counting as a crossing where the
curves lie within 1% of the supply of each other, and the sweep steps land exactly on the supply.
