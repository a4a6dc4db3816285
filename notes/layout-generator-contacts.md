# Layout: unused gate contacts and the generator's shifted origin

## Failure
The first drawing of isldsm_amp1 (layout/isldsm_amp1.tcl, KLayout DRC in the flow) placed every MOS
with gate contacts on both ends (topc 1, botc 1). The deck reported M1.d (Metal1 area below
0.09 um2) on the unused contacts of the L = 0.5 um devices (0.46 x 0.16 um) and the strips of the
stacked code and switch devices could not run past them in Metal1 (0.08 um from a neighbouring
contact).

## Cause
The kit's Magic generator draws a contact bar over each finger's poly end; at short L the bar is
under the minimum area once nothing is added to it. With one contact left out, the generator
centres the cell's bounding box, not the active area: the active centre then sits 0.095 um below
the origin with only the top contact, 0.095 um above with only the bottom one (measured on the
generated cells).

## Fix
Each device gets only the contacts it uses (`mos ... n`, `s` or `ns`), and `mos` places the cell so
that the given y is the active centre (the 0.095 um offset). Pin positions (strips, fingers, gate
pads) follow from the kit's rules: pitch L + 0.38 um, gate pad 0.29 um beyond the active edge.
