#!/usr/bin/env tclsh
# run_deck.tcl DECK [CORNER] -- run a plain bench deck at a corner, outside signoff.
# The deck holds only the circuit and its .control block; the kit's corner libraries, the
# conditions and the leaf netlists come from spice.tcl. Prints the figures the deck printed.
source [file join [file dirname [info script]] spice.tcl]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tcl/run_deck.tcl DECK \[CORNER\]"
    exit 2
}
lassign $argv deck cname
if {$cname eq ""} { set cname tt }
if {[catch {corner::resolve $cname} c]} { puts stderr $c; exit 2 }
set body [spice::slurp $deck]
if {$body eq ""} { puts stderr "run_deck: cannot read $deck"; exit 2 }
# Drop the deck's title line and a closing .end; spice::run writes its own.
set lines [lrange [split $body \n] 1 end]
set lines [lsearch -all -inline -not -regexp $lines {^\s*\.end\s*$}]
# $ROOT in a deck is the project's root (as under signoff)
set lines [lmap l $lines {string map [list {$ROOT} $corner::root] $l}]
set name [file rootname [file tail $deck]]/[dict get $c name]
if {[catch {spice::run $name $c [join $lines \n]} figs]} {
    puts stderr "run_deck: $figs"
    exit 1
}
dict for {k v} $figs { puts "$k = $v" }
