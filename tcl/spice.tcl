# spice.tcl -- the one place that knows how to run ngspice for isldsm.
#
# spice::run writes a deck into a run folder of its own, runs ngspice in batch on one thread, and
# returns the figures that the deck printed as "name = number". A run that ngspice ends with an
# error, a measure that failed, or a figure that is not a number fails the caller (Tcl error).
#
# Outside signoff the deck loads the kit's corner libraries itself and includes the leaf netlists
# that `make netlist` wrote into build/netlist. Under signoff (SIGNOFF_HEADER set) it includes
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST instead, so that the corner, the mismatch sample and the
# netlists are the ones signoff judges.

source [file join [file dirname [info script]] corner.tcl]

namespace eval spice {
    variable root $::corner::root
    variable kit_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    # Precise: leaf benches, the amp staircase, loop gains, noise. Whole-chip transients use
    # 'chip': ngspice's default gmin. trtol 30 (1.5x faster), reltol 1e-3 and the KLU solver
    # each stop the whole chip with 'timestep too small' somewhere (see the note on whole-chip
    # transients).
    variable opts [dict create \
        precise ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15" \
        chip    ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-12"]
}

proc spice::under_signoff {} {
    return [info exists ::env(SIGNOFF_HEADER)]
}

# Model and condition lines for a corner dict (see corner.tcl).
proc spice::header {c} {
    variable kit_models
    set lines {}
    if {[spice::under_signoff]} {
        lappend lines ".include $::env(SIGNOFF_HEADER)"
    } else {
        set p [dict get $c process]
        set m $kit_models
        lappend lines ".lib $m/cornerMOSlv.lib mos_$p"
        lappend lines ".lib $m/cornerMOShv.lib mos_$p"
        lappend lines ".lib $m/cornerRES.lib res_[dict get $c res]"
        lappend lines ".lib $m/cornerCAP.lib cap_[dict get $c cap]"
        lappend lines ".lib $m/cornerHBT.lib hbt_[dict get $c hbt]"
        lappend lines ".lib $m/cornerDIO.lib dio_tt"
    }
    # The conditions of this run; they follow the header, so they win over its own.
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".param vdd=[dict get $c vdd] vddd=[dict get $c vddd]"
    return [join $lines \n]
}

# The leaf netlists: signoff's, or the ones `make netlist` built.
proc spice::cells {} {
    variable root
    if {[spice::under_signoff]} {
        return ".include $::env(SIGNOFF_NETLIST)"
    }
    set files [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    if {![llength $files]} {
        error "spice: no leaf netlists in build/netlist: run 'make netlist' first"
    }
    set lines {}
    foreach f $files { lappend lines ".include $f" }
    return [join $lines \n]
}

# The SPICE levels above the leaves (hand-written), always from spice/.
proc spice::levels {} {
    variable root
    set lines {}
    foreach n {isldsm_int1 isldsm_int2 isldsm_comp isldsm_core} {
        set f [file join $root spice $n.sp]
        if {[file exists $f]} { lappend lines ".include $f" }
    }
    return [join $lines \n]
}

# Folder for one run: under signoff inside SIGNOFF_DIR, else build/run/NAME.
proc spice::folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir [file join $::env(SIGNOFF_DIR) $name]
    } else {
        set dir [file join $root build run $name]
    }
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run BODY (circuit and .control lines, no models) at corner dict C in folder NAME.
# Returns a dict of the printed figures. 'may_fail' lists figures whose failure is tolerated.
proc spice::run {name c body {may_fail {}} {kind precise}} {
    variable opts
    set options [dict get $opts $kind]
    set dir [spice::folder $name]
    set fh [open [file join $dir run.sp] w]
    puts $fh "* isldsm run $name at [dict get $c name], [dict get $c vdd] V, [dict get $c temp] C"
    puts $fh [spice::header $c]
    puts $fh $options
    puts $fh [spice::cells]
    # a deck that includes the SPICE levels itself ($ROOT/spice/...) gets them from there
    if {![regexp {\.include\s+\S*spice/isldsm_} $body]} {
        puts $fh [spice::levels]
    }
    puts $fh $body
    puts $fh ".end"
    close $fh
    spice::spiceinit $dir
    set cwd [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp >& run.log} err]
    cd $cwd
    set log [spice::slurp [file join $dir run.log]]
    if {$status} {
        error "spice: ngspice failed in $dir ($err); see run.log"
    }
    foreach pat {{Error} {error:} {Fatal} {timestep too small} {simulation interrupted} {doAnalyses:}} {
        if {[string first $pat $log] >= 0} {
            error "spice: ngspice reported '$pat' in $dir/run.log"
        }
    }
    return [spice::figures $log $dir $may_fail]
}

# Figures printed as 'name = value' by echo, print or meas. Failed measures fail the run.
proc spice::figures {log dir may_fail} {
    set figs [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> k v]} {
            set v [string trimright $v ,]
            if {[string is double -strict $v]} {
                dict set figs [string tolower $k] $v
            }
        }
        if {[regexp {^\s*(\S+)\s*=\s*failed} $line -> k] ||
            [regexp {^\s*meas\s+\w+\s+(\w+)\s.*failed!} $line -> k] ||
            [regexp {Error: measure\s+(\S+)} $line -> k]} {
            if {[lsearch -exact $may_fail [string tolower $k]] < 0} {
                error "spice: measure $k failed in $dir/run.log"
            }
        }
    }
    return $figs
}

proc spice::fig {figs name} {
    set name [string tolower $name]
    if {![dict exists $figs $name]} {
        error "spice: the run printed no figure '$name'"
    }
    return [dict get $figs $name]
}

proc spice::slurp {f} {
    if {![file exists $f]} { return "" }
    set fh [open $f r]
    set t [read $fh]
    close $fh
    return $t
}

# ngspice on SG13G2 needs the kit's OSDI models: a .spiceinit beside each deck.
proc spice::spiceinit {dir} {
    set fh [open [file join $dir .spiceinit] w]
    set o [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    puts $fh "set num_threads=1"
    foreach m {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $fh "osdi '$o/$m'"
    }
    close $fh
}
