# Layout: Magic's own merge of parallel devices does not serve

## Failure
`ext2spice merge conservative` and `merge aggressive` (amp1, capacitance-only extraction) cut the
143 MOS to 87 and 86, written as one finger's w with M = the count, and with the first finger's
ad, as, pd and ps for all. Fingers alternate drain and source, so a pair's drain junction came out
1.9 p (2 x 0.95 p) where the two fingers have 0.95 p + 1.7 p. The shorted dummies stayed in.

## Cause
Magic merges by multiplying the first device: it has no ng form and does not sum junctions, and
it does not drop devices whose terminals are all on one net.

## Fix
layout/merge.py merges after Magic: MOS with the same model, l, finger width, gate and bulk and
the same two nets on drain and source become one device with w summed, ng the count of fingers
and ad, as, pd, ps summed with each finger turned to the group's drain; a MOS with every terminal
on one net is dropped. netgen matches the result against the schematic (layout/flow.sh, step
merge), and merge.py then takes the schematic's net and device names from netgen's net and device
classes, so benches probe xi1.xa.vt, vs, vcmfb, gpp and gpn as on the schematic.
