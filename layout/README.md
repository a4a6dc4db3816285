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
| pex | Magic, capacitance only | isldsm_amp1_pex.spice, the total capacitance |

`layout/flow.sh draw` stops after the GDS. doc/isldsm_amp1_layout.png is drawn from the GDS by
doc/isldsm_amp1_layout.py. signoff/isldsm_amp1.toml signs the drawing off: the kit's DRC, LVS, and
the amp1_cm row (benches/amp1_cm.sp) on the extracted netlist at the five corners.

## Results

From `make layout` and `signoff run signoff/isldsm_amp1.toml -j 1` (2026-12-24, after the tail's
VBN diode became the replica inverter MB and MBP, see notes/amp-tail-replica.md; the drawing before
it, 2026-12-23, in brackets):

| figure | value |
|---|---|
| cell | 127.60 x 64.88 um (8279 um2) |
| DRC (kit deck, main and maximal rule sets, density off) | 0 errors |
| LVS (netgen; signoff's match too) | match: 94 devices, 52 nets after merging parallel fingers and series segments (93, 51) |
| wiring capacitance, signoff's extraction (isldsm_amp1.wiring_fF) | 620.4 fF (600.9) |
| total capacitance, the flow's extraction | 597.9 fF in 712 capacitors (577.5 in 682) |
| amp1_cm.cm_err_mv, extracted layout | 0.27-5.30 mV over the five corners, worst at ff_hot (limit 30) (0.28-5.35) |
| the same on the schematic | 0.71-2.83 mV, worst at ff_hot (2026-12-23, not run again) |
| amp1_cm.out_dm_mv, extracted layout | 2.19-2.43 mV (the same; schematic: below 0.001 mV) |

Times on one thread: draw 1 s, DRC 19-29 s, LVS 1 s, extraction 3 s; the amp1_cm deck takes 14 s a
corner on the schematic and 27 s on the extraction. The whole modulator's start-up deck at tt ran
14.9 minutes with amp1 extracted against 13.2 minutes on the schematic (settle_us 10.66 against
13.01).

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
