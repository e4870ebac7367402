Well-tap implant at the array's top edge
========================================

The bitcell's n-well tap runs to its VDD edge, and its NSDM stops at that edge, flush with the tap. Inside the
array the mirrored row's NSDM carries the implant on, but both ends of the array are VDD edges, and at the top
one nothing did: the last row's tap had no NSDM beyond it, against the 0.125 um that the kit's rule nsd.5a asks
for (diffusion or tap enclosed by nsdm). The column and the replica both failed it at x = 4.115 um on that
edge. The sign-off command's rule decks on this machine do not check this enclosure, so ``signoff run`` passed
both blocks.

The level above the array now carries the tap's NSDM 0.125 um past the top edge, over the tap's width and on to
the block's right edge, as it already carried the n-well 0.18 um past it (``close_well`` in
``layout/column.py``, used by the column and the replica). Only that implant changes: Magic's extraction of
either block is the same, line for line, as before.

``tests/test_implant_enclosure.py`` checks the NSDM and PSDM enclosure of every diffusion and tap in the column
and the replica drawn at the picked sizes, at both corners of the sizing search's bounds and at one mixed point.
