#!/usr/bin/env tclsh
# startup.tcl [CORNER] -- the start-up row: the whole modulator from a supply ramp
# (benches/startup_ramp.sp, case a) and from the bias core's zero-current state
# (benches/startup_release.sp, case b), each deck a run of its own; prints both decks' figures
# and settle_us, the worse of settle_a_us and settle_b_us, then the clock cycles simulated.
# Outside signoff at CORNER (tt if none is given), under signoff at signoff's corner.
source [file join [file dirname [info script]] run_deck.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tcl/startup.tcl \[CORNER\]"
    exit 2
}
if {[catch {deck::corner [lindex $argv 0]} c]} { puts stderr $c; exit 2 }
set settle {}
foreach {deck fig} {benches/startup_ramp.sp settle_a_us benches/startup_release.sp settle_b_us} {
    if {[catch {deck::run [file join $corner::root $deck] $c} figs]} {
        puts stderr "startup: $figs"
        spice::print_cycles
        exit 1
    }
    dict for {k v} $figs { puts "$k = $v" }
    lappend settle [spice::fig $figs $fig]
}
puts "settle_us = [tcl::mathfunc::max {*}$settle]"
spice::print_cycles
