# Layout: the first LVS mismatches

## Failure
netgen on the first complete extraction of isldsm_amp1 (flow's lvs step): one extra nmos and pmos,
52 nets against 51, the vt net split (the tail's 6 drains on one net, the input pair's sources on
another), and no ports in the extracted subcircuit.

## Cause
- The stub from the tail's vt bus to the input pair's vt bus had not been drawn.
- netgen keeps the dummies (drain, gate and source on one net) that the schematic does not have.
- Labels read back from the GDS are plain labels in Magic, not ports.
- The schematic also holds the wire-load estimates (CW_*, ideal capacitors), which no layout can
  match; signoff refuses a schematic with ideal elements.

## Fix
The vt stub (metal2 at the tail's centre vt strip); layout/netgen.tcl, the kit's setup with
`ignore shorted` for sg13_lv_nmos and sg13_lv_pmos in the layout; `port makeall` before the
extraction (layout/extract.tcl); the flow compares with build/layout/isldsm_amp1_schematic.spice,
the xschem netlist less its CW_ lines, which the extraction replaces. netgen: circuits match
uniquely (93 devices, 51 nets after merging).
