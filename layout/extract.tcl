# extraction of build/layout/isldsm_amp1.gds by Magic: mode lvs (devices and connectivity) or pex (with
# capacitance to substrate and between nets; no resistance). pex extracts the cell flattened: from the
# hierarchy of generated devices ext2spice puts a net's whole junction area and perimeter on one of
# its devices and zero on the others; flat, each device gets its own (notes, the extraction's
# junctions on one device).
crashbackups stop
drc off
gds read isldsm_amp1.gds
load isldsm_amp1
select top cell
expand
if {$env(EXTRACT) eq "pex"} {
    flatten isldsm_amp1_flat
    load isldsm_amp1_flat
    cellname delete isldsm_amp1
    cellname rename isldsm_amp1_flat isldsm_amp1
    select top cell
}
port makeall
extract do local
if {$env(EXTRACT) eq "lvs"} {
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o isldsm_amp1_lvs.spice
} else {
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o isldsm_amp1_pex.spice
}
puts "EXTRACTED"
quit -noprompt
