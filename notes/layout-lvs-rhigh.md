# Layout: Magic found no rhigh in the GDS

## Failure
LVS of the first complete drawing (Magic extracting build/layout/isldsm_amp1.gds, netgen with the
kit's setup): 0 rhigh in the layout against 3 in the schematic. Adding EXTBlock (111/0) and nSD
(7/0) over each resistor body in the top cell did not help.

## Cause
Magic writes rhigh without EXTBlock and nSD (a known trap of the kit), and its GDS input finds
xres only where PolyRes, EXTBlock, SalBlock, pSD and nSD overlap in one cell: layers of a parent
do not combine with those of the generated resistor cell.

## Fix
layout/finish_gds.py adds EXTBlock and nSD in the cell that draws each resistor, over its SalBlock
and 0.61 um past both ends (the kit's PCell extents). Magic then extracts the 8 segments, which
netgen merges in series into the schematic's three resistors.
