# isldsm_amp1 layout

The first integrator's amplifier is drawn by one Magic Tcl script, isldsm_amp1.tcl, with the kit's
device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rhigh and the guard-ring and contact
procedures of libs.tech/magic). `make layout` runs flow.sh, which writes everything to build/layout:

| step | tool | output |
|---|---|---|
| schematic | sed | isldsm_amp1_schematic.spice: the xschem netlist less its wire-load estimates (CW_*) |
| draw | Magic, then finish_gds.py | isldsm_amp1.gds, with EXTBlock and nSD added over the rhigh bodies |
| drc | KLayout, the kit's run_drc.py, one thread, density off | drc/, the error count |
| lvs | Magic extraction, netgen with the kit's setup (netgen.tcl) | lvs.report |
| pex | Magic on the flattened cell, capacitance only | isldsm_amp1_pex.spice, the total capacitance |
| merge | merge.py (tested first by test_merge.py), netgen | isldsm_amp1_merged.spice: the pex netlist with parallel fingers merged, matched against the schematic and named as it |

`layout/flow.sh draw` stops after the GDS; `layout/flow.sh pex merge` extracts and merges again
(every run empties build/layout first, so none while signoff reads it). doc/isldsm_amp1_layout.png
is drawn from the GDS by doc/isldsm_amp1_layout.py. signoff/isldsm_amp1.toml signs the drawing off:
the kit's DRC, LVS, and the amp1_cm row (benches/amp1_cm.sp) on the merged extraction at the five
corners; signoff/isldsm.toml simulates the same netlist for amp1 in every bench (the key
`extracted` in both).

## The merged extraction

Magic writes each finger of a multi-finger device, each tail unit and each dummy as a MOS of its
own (143 in amp1 against 83 in its schematic). merge.py makes one device of the MOS that share
model, l, finger width, gate, bulk and the two nets of drain and source: w summed, ng the count of
fingers, ad, as, pd and ps summed with each finger turned to the group's drain, pre_layout=0 (the
wiring is extracted). A finger keeps its drawn width, so the model's width effects stay; merging
without ng (one wide finger) moved the VDDA current by 4 % (kit notes, where a whole-chip cycle
goes). A MOS with every terminal on one net (a shorted dummy) is dropped. Capacitors, resistors and MIM capacitors stay as
Magic found them; a net that only capacitors touch gets 1e15 ohm to ground, as in signoff's own
extraction. netgen then matches the merged devices against the schematic with the kit's setup
(netgen.tcl), and merge.py takes the schematic's net and device names from netgen's classes; an
unmatched or ambiguous class, an unknown element or a garbled value stops the flow. Fingers drawn
otherwise than the schematic's ng are listed, not refused: ng follows the drawing. signoff checks
the netlist again (its match, and at least half of its own extraction's capacitance).

Magic's own `ext2spice merge` does not serve: it writes one finger with M = the count and that
finger's junctions for all, and keeps the dummies (notes, Magic's own merge of parallel devices).
The pex extraction runs on the flattened cell, since on the hierarchy of generated devices Magic
put a net's whole junction area on one device (notes, the extraction's junctions on one device).

## Results

From `make layout` and `signoff run signoff/isldsm_amp1.toml -j 1` on 2026-12-26, on the drawing
whose neighbouring capacitor bottom plates stand 0.6 um apart (amp1_cm on the merged extraction):

| figure | value |
|---|---|
| cell | 127.60 x 64.88 um (8279 um2) |
| DRC (kit deck, main and maximal rule sets, density off) | 0 errors |
| LVS (netgen; signoff's match too) | match: 94 devices, 52 nets after merging parallel fingers and series segments |
| the flow's extraction (pex, flattened) | 630.1 fF in 718 capacitors |
| the merged extraction (merge) | 83 MOS of 143 as drawn (9 shorted dummies dropped), 8 MIM, 8 rhigh segments, 630.1 fF in 634 capacitors |
| wiring capacitance that signoff reads (isldsm_amp1.wiring_fF) | 630.1 fF |
| amp1_cm.cm_err_mv, extracted layout | 0.56-4.47 mV over the five corners, worst at ff_hot (limit 30) |
| the same on the schematic | 0.71-2.83 mV, worst at ff_hot (2026-12-23, not run again) |
| amp1_cm.out_dm_mv, extracted layout | 0.80-1.96 mV (schematic: below 0.001 mV) |

The kit's deck does not report its rule M5.f (0.6 um beside a metal line wider than 10 um over a
run of more than 10 um) between the capacitors' bottom plates, which are wider than 10 um: they
are spaced for it in isldsm_amp1.tcl, and no check of the flow or of signoff guards that spacing.

On the drawing of f9935bd (capacitor bottom plates 0.3 um apart), at tt with code 16 the amp bench
gave the same figures on both extractions (amp1_gain_db 50.264 merged against 50.274, swing 1.27 Vpp
both, phase margins within 1.7 deg), and a whole-chip cycle cost 3.37 s against 3.89 s side by side
(tcl/cycle_cost.tcl tt) with the VDDA current within 0.002 % (notes, amp1's extraction with parallel
fingers merged).

Times on one thread: draw 1 s, DRC 19-29 s, LVS 1 s, extraction 1-3 s, merge 1 s; the amp1_cm deck
takes 14 s a corner on the schematic and 18-26 s on the merged extraction. The whole modulator's
start-up deck at tt ran 14.9 minutes with amp1 extracted (signoff's) against 13.2 minutes on the
schematic (settle_us 10.66 against 13.01; 2026-12-24).

## Floorplan

From the bottom: the tail row, its gate channel and the trim-code row; the input pair and cascodes,
the PMOS pair and the source PMOS in a column at x = 0, with the replicas and their resistors to the
right; the capacitors in a band on both sides of the column; the switch bank on top. The P side of
the input network (INP, OUTP, gpp and their capacitors and switches) is on the left, mirrored by
the N side on the right.

| group | pattern |
|---|---|
| tail (MT0-MT5, MB) | one row of 47 fingers: a dummy at each end, the base and binary units interleaved about the centre (every group's centroid within 0.55 finger of it), the replica inverter's NMOS MB beside them, then a dummy |
| replica inverter PMOS (MBP) | 2 fingers of 3.2u/2u in their own well ring, which is their source (IBIAS), above the tail row's right half, 12 um left of MB (the vbp and VICM pmos ring is over MB); vbn on the lowest track of the tail's gate channel, the IBIAS track below it from the left edge |
| input NMOS (MNP, MNN) | ABBA, shared source, a dummy at each end |
| cascodes (MCP, MCN) | side by side, a dummy at each end |
| PMOS pair (MPP, MPN) | ABBA in its own well (vs), a dummy at each end |
| replicas | the vbp and vpg mirrors in the tail row; nmos diodes, pmos replicas and the vpg diode in their own rings above its right end |
| capacitors | each pair (level shift, its refresh, CMFB sense, its refresh) as two equal units mirrored about x = 0 |
| switches | one nmos and one pmos per group of switches that share a terminal |

Every group sits in a guard ring (the switch bank and the code row between tap strips). Metal1 is
used in the devices, metal2 to go up and down, metal3 for tracks along x, metal4 for risers and the
supply spines at both edges, metal5 and TopMetal1 for the capacitors. Ports are labelled in the top
cell: the signal and clock ports on their metal3 tracks at the cell's edges, CODE0-4 on the code
inverters' gates, VDDA and VSS on the left metal4 spines.

## When the schematic's devices change

The flow, the checks and the signoff configuration stay as they are. In isldsm_amp1.tcl:

- sizes: the `mos`, `dummy`, `res` and `caps` calls of the group that changed (capacitors are the
  rows of `capacitors`, switches those of `switches`);
- the tail: `tail_gates`, one entry a finger, and the strip rule in `tail_strip`;
- a new or removed device: its group's procedure and the matching `route_` procedure;
- nets that meet in the switch bank: `hub_tracks` (one metal3 track each, pairs share one);
- placement: the calls under "placement, bottom to top".

Then `make layout` must again report 0 DRC errors and an LVS match, and signoff the same.
