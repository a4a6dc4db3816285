# crossings.tcl [CROSSING ...] -- each block's shortest bench at the crossings that the
# specification's ranges allow beyond its corners (corner::crossings), once, outside CI, before the
# corners count as closed. Runs every leaf bench, the first integrator's step (the amp bench's
# residue run, code 16) and 16 cycles of the whole modulator at code 16, and prints one line a run:
# PASS with its figures, or FAIL with the reason. Exits 1 if any run failed. `make crossings`
# writes the result to doc/crossings.md.
source [file join [file dirname [info script]] amp.tcl]
namespace eval crossings {}

proc crossings::leaf {deck c} {
    set lines [lrange [split [spice::slurp $deck] \n] 1 end]
    set lines [lsearch -all -inline -not -regexp $lines {^\s*\.end\s*$}]
    set lines [lmap l $lines {string map [list {$ROOT} $corner::root] $l}]
    set name crossings/[file rootname [file tail $deck]]/[dict get $c name]
    return [spice::run $name $c [join $lines \n]]
}

proc crossings::chip {c} {
    set rst 4
    set n 16
    set body [chip::circuit 16 {dc 0} $rst]
    set t0 [chip::ncycles_time $rst]
    set tend [chip::ncycles_time [expr {$rst + $n}]]
    set ctl [list ".control" "save i(vdda) v(bit)" "tran 5n $tend 0 20n" \
        "meas tran ivdda avg i(vdda) from=$t0 to=$tend" \
        "meas tran bits_mean avg v(bit) from=$t0 to=$tend" ".endc"]
    set figs [spice::run crossings/chip/[dict get $c name] $c "$body\n[join $ctl \n]" {} chip]
    set i [expr {-1e6 * [spice::fig $figs ivdda]}]
    set m [expr {[spice::fig $figs bits_mean] / [dict get $c vddd]}]
    # inputs shorted: the loop must toggle, so BIT is neither stuck high nor stuck low
    if {$m < 0.2 || $m > 0.8} { error "BIT stuck: mean [format %.2f $m] of VDDD" }
    return [dict create ivdda_ua [format %.3f $i] bit_mean [format %.3f $m]]
}

set names $argv
if {![llength $names]} {
    foreach c [corner::crossings] { lappend names [dict get $c name] }
}
set failed 0
foreach name $names {
    if {[catch {corner::crossing $name} c]} { puts stderr $c; exit 2 }
    foreach deck [lsort [glob [file join $corner::root benches leaf tb_*.sp]]] {
        set b [file rootname [file tail $deck]]
        if {[catch {crossings::leaf $deck $c} figs]} {
            puts "FAIL $name $b: $figs"; incr failed
        } else {
            puts "PASS $name $b: [join [lmap {k v} $figs {string cat $k = $v}] {, }]"
        }
    }
    if {[catch {amp::residual $c 16} r]} {
        puts "FAIL $name int1_step: $r"; incr failed
    } else {
        puts "PASS $name int1_step: int1_residual_pct = [format %.4f [lindex $r 0]], int1_step_v = [format %.4f [lindex $r 1]]"
    }
    if {[catch {crossings::chip $c} figs]} {
        puts "FAIL $name chip: $figs"; incr failed
    } else {
        puts "PASS $name chip: [join [lmap {k v} $figs {string cat $k = $v}] {, }]"
    }
}
puts "crossings: $failed failed"
exit [expr {$failed ? 1 : 0}]
