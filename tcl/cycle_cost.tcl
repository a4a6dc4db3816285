# cycle_cost.tcl -- the cost of one simulated clock cycle of the whole modulator (the design
# review, R6): runs isldsm_core at the corner (default tt) for 8 cycles after 3 of RST with the
# whole-chip simulator options, and prints the wall time per cycle. A figure for planning CI, not
# a gate: its value depends on the machine.
source [file join [file dirname [info script]] chip.tcl]
set c [corner::resolve [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]]
set n 8
set rst 3
set body [chip::circuit 16 {dc 0} $rst]
set tend [chip::ncycles_time [expr {$rst + $n}]]
set ctl [list ".control" "save i(vdda)" "tran 5n $tend 0 20n" \
    "meas tran iv avg i(vdda) from=[chip::ncycles_time $rst] to=$tend" ".endc"]
set t0 [clock milliseconds]
if {[catch {spice::run cycle_cost/[dict get $c name] $c "$body\n[join $ctl \n]" {} chip} err]} {
    puts stderr "cycle_cost: $err"; exit 1
}
set s [expr {([clock milliseconds] - $t0) / 1000.0 / ($rst + $n)}]
puts "cycle_cost_s = [format %.2f $s] (wall time a simulated clock cycle, [dict get $c name], one thread)"
