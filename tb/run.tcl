#!/usr/bin/env tclsh
# run.tcl -- isldsm_ctrl's self-checking bench around the ideal model and its reset test, in
# Icarus. Prints failures and unknown_outputs; a compile or run error, or a figure missing,
# exits with status 1. Builds in $SIGNOFF_DIR when signoff runs it, else in build/logic.

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build logic]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { set build $::env(SIGNOFF_DIR) }
}

proc logic::compile {top} {
    variable root; variable build
    file mkdir $build
    set vvp [file join $build $top.vvp]
    file delete $vvp
    set sources [list rtl/isldsm_ctrl.sv model/isldsm_model.sv tb/$top.sv]
    set sources [lmap f $sources {file join $root $f}]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $vvp {*}$sources 2>@1} out]} {
        error "compile of $top failed: $out"
    }
    if {![file isfile $vvp]} { error "compile of $top left no $vvp" }
    return $vvp
}

# the bench's output; a non-zero exit, $fatal or an error line is a failed run
proc logic::simulate {vvp} {
    if {[catch {exec vvp -n $vvp 2>@1} out]} { error "run of [file tail $vvp] failed: $out" }
    if {[regexp -line {^(FATAL|ERROR|VVP error).*$} $out line]} { error "run of [file tail $vvp] failed: $line" }
    if {![regexp -line {\$finish called} $out]} { error "run of [file tail $vvp] did not reach its end" }
    return $out
}

# one count, printed exactly once
proc logic::count {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} { error "the bench printed $name [expr {[llength $values] / 2}] times" }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} { error "$name is '$value', not a count" }
    return $value
}

proc logic::echo {text} {
    foreach line [split $text \n] {
        if {[regexp {^(mismatch|unknown) at } $line]} { puts "# $line" }
    }
}

proc logic::main {} {
    set bench [logic::simulate [logic::compile tb_isldsm_ctrl]]
    set reset [logic::simulate [logic::compile tb_isldsm_ctrl_reset]]
    logic::echo $bench
    logic::echo $reset
    set failures [logic::count $bench failures]
    set unknown [logic::count $reset unknown_outputs]
    puts "checks = [logic::count $bench checks]"
    puts "valid_bits = [logic::count $bench valid_bits]"
    puts "hold_cycles = [logic::count $bench hold_cycles]"
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {logic::main} err]} { puts stderr "logic: $err"; exit 1 }
}
