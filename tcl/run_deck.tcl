#!/usr/bin/env tclsh
# run_deck.tcl DECK [CORNER] -- run a plain bench deck at a corner: outside signoff at CORNER (tt
# if none is given), under signoff at signoff's corner, with its header and netlist.
# The deck holds only the circuit and its .control block; the kit's corner libraries, the
# conditions and the leaf netlists come from spice.tcl. Prints the figures the deck printed.
# A deck that instantiates isldsm_core is a whole-chip transient: it runs with the attempts of a
# whole-chip run (spice::next_attempt) and prints the clock cycles it simulated.
source [file join [file dirname [info script]] chip.tcl]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tcl/run_deck.tcl DECK \[CORNER\]"
    exit 2
}
lassign $argv deck cname
set c [corner::from_signoff]
if {$c eq ""} {
    if {$cname eq ""} { set cname tt }
    if {[catch {corner::resolve $cname} c]} { puts stderr $c; exit 2 }
}
set body [spice::slurp $deck]
if {$body eq ""} { puts stderr "run_deck: cannot read $deck"; exit 2 }
# Drop the deck's title line and a closing .end; spice::run writes its own.
set lines [lrange [split $body \n] 1 end]
set lines [lsearch -all -inline -not -regexp $lines {^\s*\.end\s*$}]
# $ROOT in a deck is the project's root (as under signoff)
set lines [lmap l $lines {string map [list {$ROOT} $corner::root] $l}]
set body [join $lines \n]
set kind precise
if {[regexp -nocase -line {^\s*x\S+\s.*\sisldsm_core\s*$} $body]} { set kind chip }
set name [file rootname [file tail $deck]]/[dict get $c name]
if {[catch {spice::run $name $c $body {} $kind} figs]} {
    puts stderr "run_deck: $figs"
    if {$kind eq "chip"} { spice::print_cycles }
    exit 1
}
dict for {k v} $figs { puts "$k = $v" }
if {$kind eq "chip"} { spice::print_cycles }
