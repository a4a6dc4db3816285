# extraction of build/layout/isldsm_amp1.gds by Magic: mode lvs (devices and connectivity) or pex (with
# capacitance to substrate and between nets; no resistance)
crashbackups stop
drc off
gds read isldsm_amp1.gds
load isldsm_amp1
select top cell
expand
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
