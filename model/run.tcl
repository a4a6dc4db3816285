#!/usr/bin/env tclsh
# run.tcl [PARAMS] -- the real-number model at -6 dBFS, bin 53, 65,536 points: the ideal loop, then
# the loop with the terms of the parameter file PARAMS; the spectrum's figures of each and the
# bitstream means at +-FS/4. A compile, run or spectrum that fails stops with exit status 1.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build model]
}

proc model::compile {} {
    variable root; variable build
    file mkdir $build
    set vvp [file join $build tb_isldsm_model.vvp]
    exec iverilog -g2012 -o $vvp [file join $root model isldsm_model.sv] [file join $root model tb_isldsm_model.sv] 2>@1
    return $vvp
}

# vvp's output; $fatal or a missing figure is an error
proc model::simulate {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} out]} { error "model run failed: $out" }
    if {[regexp -line {^(FATAL|ERROR).*$} $out line]} { error "model run failed: $line" }
    return $out
}

proc model::figures {text} {
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+) = (.*\S)\s*$} $line -> name value]} { dict set figs $name $value }
    }
    return $figs
}

proc model::spectrum {bits} {
    variable root
    if {[catch {exec python3 [file join $root tools spectrum.py] $bits 2>@1} out]} { error "spectrum failed: $out" }
    return [model::figures $out]
}

proc model::need {figs name what} {
    if {![dict exists $figs $name]} { error "$what printed no $name" }
    return [dict get $figs $name]
}

# one parameter file ("" for none): sine and dc runs; figures with PREFIX
proc model::run {vvp params prefix} {
    variable build
    set tag [expr {$params eq "" ? "ideal" : [file rootname [file tail $params]]}]
    set opts [expr {$params eq "" ? {} : [list +params=[file normalize $params]]}]
    set bits [file join $build $tag.txt]
    set out [model::simulate $vvp +mode=sine +out=$bits {*}$opts]
    foreach line [split $out \n] { if {[string match "isldsm_model: * on" $line]} { puts "# [string range $line 14 end]" } }
    set spec [model::spectrum $bits]
    foreach name {sndr_db sfdr_db sfdr_bin thd_db signal_bin signal_dbfs harmonic_bins} {
        puts "$prefix$name = [model::need $spec $name spectrum]"
    }
    set dc [model::figures [model::simulate $vvp +mode=dc +out=[file join $build $tag.dc.txt] {*}$opts]]
    foreach name {dc_plus_mean_fs dc_minus_mean_fs} { puts "$prefix$name = [model::need $dc $name {model dc run}]" }
}

proc model::main {argv} {
    if {[llength $argv] > 1} { error "usage: tclsh model/run.tcl \[PARAMS\]" }
    set params [lindex $argv 0]
    if {$params ne "" && ![file isfile $params]} { error "no parameter file $params" }
    set vvp [model::compile]
    model::run $vvp "" ideal_
    if {$params ne ""} {
        puts "params = $params"
        model::run $vvp $params ""
    }
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {model::main $argv} err]} { puts stderr "model: $err"; exit 1 }
}
