# corner.tcl -- the corners of isldsm, read from the locked limits of the specification.
#
# The corners live in one place, signoff/isldsm.limits.toml (a copy of the locked limits). This
# file reads the [[corner]] tables of that file; it does not keep a second list. A corner is a
# dict: name process vdd temp res cap hbt vddd.
#
# corner::resolve NAME accepts a corner name (tt, ss_cold, ...) or a process name standing for
# its corner (ss for ss_cold, ...), and stops with a clear error on anything else.

namespace eval corner {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff isldsm.limits.toml]
}

# Parse the [[corner]] tables of the limits file into a list of dicts, in file order.
proc corner::all {} {
    variable limits
    if {![file readable $limits]} {
        error "corner: the limits file $limits is missing"
    }
    set fh [open $limits r]
    set lines [split [read $fh] \n]
    close $fh
    set corners {}
    set cur {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string match {\[*} $line]} {
            if {[dict size $cur]} { lappend corners $cur; set cur {} }
            if {$line eq {[[corner]]}} { set cur [dict create res typ cap typ hbt typ] }
            continue
        }
        if {![dict size $cur]} { continue }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key val]} {
            error "corner: cannot read the line '$line' of $limits"
        }
        set val [string trim $val]
        if {$key eq "params"} {
            # params = {vddd = 1.2}
            if {![regexp {vddd\s*=\s*([0-9.]+)} $val -> vddd]} {
                error "corner: no vddd in '$line' of $limits"
            }
            dict set cur vddd $vddd
        } else {
            dict set cur $key [string trim $val {"}]
        }
    }
    if {[dict size $cur]} { lappend corners $cur }
    foreach c $corners {
        foreach k {name process vdd temp vddd} {
            if {![dict exists $c $k]} { error "corner: a corner of $limits has no $k" }
        }
    }
    return $corners
}

proc corner::names {} {
    set names {}
    foreach c [corner::all] { lappend names [dict get $c name] }
    return $names
}

# A corner name, or a process name standing for the one corner of that process.
proc corner::resolve {name} {
    set hits {}
    foreach c [corner::all] {
        if {[dict get $c name] eq $name} { return $c }
        if {[dict get $c process] eq $name} { lappend hits $c }
    }
    if {[llength $hits] == 1} { return [lindex $hits 0] }
    error "unknown corner '$name': use one of [join [corner::names] {, }] (or its process: tt ss ff sf fs)"
}

# The corner as signoff states it in the environment of a command bench, or {} outside signoff.
proc corner::from_signoff {} {
    if {![info exists ::env(SIGNOFF_CORNER)]} { return {} }
    set c [corner::resolve $::env(SIGNOFF_CORNER)]
    # signoff may run a row at other conditions (the trim row's 'at'); its values win.
    foreach {k e} {vdd SIGNOFF_VDD temp SIGNOFF_TEMP vddd SIGNOFF_VDDD} {
        if {[info exists ::env($e)]} { dict set c $k $::env($e) }
    }
    return $c
}

# The crossings that the specification's ranges allow beyond its corners, run once outside CI
# before the corners count as closed (tcl/crossings.tcl): slow and cold with best-case passives,
# fast and hot at the low supply, and the passives against the transistors at nominal conditions.
proc corner::crossings {} {
    set L {}
    lappend L [dict create name x_ss_cold_bcs process ss vdd 1.08 vddd 1.08 temp 0 res bcs cap bcs hbt typ]
    lappend L [dict create name x_ff_hot_low process ff vdd 1.08 vddd 1.08 temp 70 res bcs cap bcs hbt typ]
    lappend L [dict create name x_ss_bcs process ss vdd 1.2 vddd 1.2 temp 27 res bcs cap bcs hbt typ]
    lappend L [dict create name x_ff_wcs process ff vdd 1.2 vddd 1.2 temp 27 res wcs cap wcs hbt typ]
    return $L
}

proc corner::crossing {name} {
    foreach c [corner::crossings] {
        if {[dict get $c name] eq $name} { return $c }
    }
    set names {}
    foreach c [corner::crossings] { lappend names [dict get $c name] }
    error "unknown crossing '$name': use one of [join $names {, }]"
}
