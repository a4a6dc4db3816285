# Layout: the capacitance-only extraction put a net's junctions on one device

## Failure
Merging amp1's extraction (build/layout/isldsm_amp1_pex.spice, Magic, capacitance only) gave a
0.5 um code switch (MD2) ad = 147.91 p and pd = 1647 u, and 33 of the 143 MOS ad or as = 0: the
merged devices' junctions were nothing like their drawn diffusion. The LVS extraction of the same
GDS and signoff's extraction gave each finger its own (0.095-1.7 p).

## Cause
The extraction ran on the drawing's hierarchy (each device a generated subcell). With capacitance
on, ext2spice writes the junction area and perimeter of a net that joins subcells at the top
as one sum on one of its devices and zero on the others. `ext2spice lvs` before it changed nothing.

## Fix
layout/extract.tcl flattens the cell before the pex extraction (flatten, then the flat copy takes
the cell's name, so the ports and the subcircuit's name stay). Every device then has its own
junctions (none at zero), and the coupling between devices and the wiring above them is found:
633.1 fF in 718 capacitors against 608.4 fF in 717 before, the same total as signoff's flat
extraction (633.1 fF in 633 nonzero capacitors). The LVS extraction stays hierarchical.
