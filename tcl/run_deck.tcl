#!/usr/bin/env tclsh
# run_deck.tcl DECK [CORNER] -- run a plain bench deck at a corner: outside signoff at CORNER (tt
# if none is given), under signoff at signoff's corner, with its header and netlist.
# The deck holds only the circuit and its .control block; the kit's corner libraries, the
# conditions and the leaf netlists come from spice.tcl. Prints the figures the deck printed.
# A deck that instantiates isldsm_core is a whole-chip transient: it runs with the attempts of a
# whole-chip run (spice::next_attempt) and prints the clock cycles it simulated.
source [file join [file dirname [info script]] chip.tcl]

namespace eval deck {}

# The corner of a bench command: signoff's under signoff, else CNAME (tt if empty).
proc deck::corner {cname} {
    set c [corner::from_signoff]
    if {$c ne ""} { return $c }
    if {$cname eq ""} { set cname tt }
    return [corner::resolve $cname]
}

# Run DECK at corner C; returns its figures. Fails (Tcl error) on an unreadable deck or a run
# that fails.
proc deck::run {deck c} {
    set body [spice::slurp $deck]
    if {$body eq ""} { error "cannot read $deck" }
    # Drop the deck's title line and a closing .end; spice::run writes its own.
    set lines [lrange [split $body \n] 1 end]
    set lines [lsearch -all -inline -not -regexp $lines {^\s*\.end\s*$}]
    # $ROOT in a deck is the project's root (as under signoff)
    set lines [lmap l $lines {string map [list {$ROOT} $corner::root] $l}]
    set body [join $lines \n]
    set kind [expr {[deck::is_chip $body] ? "chip" : "precise"}]
    set name [file rootname [file tail $deck]]/[dict get $c name]
    return [spice::run $name $c $body {} $kind]
}

proc deck::is_chip {body} {
    return [regexp -nocase -line {^\s*x\S+\s.*\sisldsm_core\s*$} $body]
}

if {[info exists argv0] && [file tail $argv0] eq "run_deck.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tcl/run_deck.tcl DECK \[CORNER\]"
        exit 2
    }
    lassign $argv deck cname
    if {[catch {deck::corner $cname} c]} { puts stderr $c; exit 2 }
    set chip [deck::is_chip [spice::slurp $deck]]
    if {[catch {deck::run $deck $c} figs]} {
        puts stderr "run_deck: $figs"
        if {$chip} { spice::print_cycles }
        exit 1
    }
    dict for {k v} $figs { puts "$k = $v" }
    if {$chip} { spice::print_cycles }
}
