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
    # simulated clock cycles of this bench by circuit (chip: isldsm_core; openloop: the two
    # integrators with the bench's BIT), counted from every transient that spice::run or a
    # session runs: CI's budget is kept in these (the design review, R6)
    variable period 0
    variable cycles [dict create chip 0 openloop 0]
    # precise: leaf benches, the amp staircase, loop gains, noise. chip: whole-chip transients, at
    # ngspice's default gmin, abstol and vntol; the tighter abstol and vntol of 'precise' let a
    # trim at ss_cold die at a clock edge (see the note on whole-chip transients). trtol 30,
    # reltol 1e-3 and KLU each stop the whole chip somewhere.
    variable opts [dict create \
        precise ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15" \
        chip    ".option method=gear reltol=1e-4"]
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
proc spice::run {name c body {may_fail {}} {kind precise} {retry 1}} {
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
    if {[regexp -line {^\s*tran\s+\S+\s+(\S+)} $body -> tstop]} {
        spice::tally $body $tstop
    }
    set status [catch {exec ngspice -b run.sp >& run.log} err]
    cd $cwd
    set log [spice::slurp [file join $dir run.log]]
    if {$kind eq "chip" && $retry && [spice::timestep_stop $log]} {
        set again [spice::shorter_step $body]
        puts "spice: $name stopped with 'Timestep too small' (see $dir/run.log); run once more from\
              its start with the maximum step 5 % shorter"
        return [spice::run $name/retry $c $again $may_fail $kind 0]
    }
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

# A whole-chip transient that ngspice stops with 'Timestep too small' is run once more from its
# start with the transient's maximum step 5 % shorter (20 ns -> 19 ns): the same circuit and the
# same tolerances, another sequence of time points. Such stops are rare and fall where a clock edge
# and the comparator's regeneration land together; any small change of the step sequence (the
# maximum step, or 5 % on the VCM pin's capacitor) passes them (see the note on whole-chip
# transients). A second stop fails the run. spice::run does this for kind chip; trim.tcl for its
# continuing runs.
proc spice::timestep_stop {text} {
    return [string match -nocase "*timestep too small*" $text]
}

# BODY (or one tran line) with the maximum step of its tran line 5 % shorter.
proc spice::shorter_step {body} {
    if {![regexp -line {^(\s*tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)n\s*$} $body line head step]} {
        error "spice: no 'tran TSTEP TSTOP TSTART TMAX' line with TMAX in ns in the run"
    }
    set new "$head[format %g [expr {0.95 * $step}]]n"
    set i [string first $line $body]
    return [string replace $body $i [expr {$i + [string length $line] - 1}] $new]
}

# A continuing run: the deck without a .control block, driven one command at a time through
# ngspice's pipe mode, so that a procedure can read a figure and then change a source (alter) before
# the transient goes on (the production trim). spice::session returns a handle for spice::send and
# spice::finish; every command and its output go to run.log in the run folder.
namespace eval spice {
    variable sessions
    variable nsession 0
}

proc spice::session {name c body {kind chip}} {
    variable opts; variable sessions; variable nsession
    set dir [spice::folder $name]
    set fh [open [file join $dir run.sp] w]
    puts $fh "* isldsm run $name at [dict get $c name], [dict get $c vdd] V, [dict get $c temp] C"
    puts $fh [spice::header $c]
    puts $fh [dict get $opts $kind]
    puts $fh [spice::cells]
    puts $fh [spice::levels]
    puts $fh $body
    puts $fh ".end"
    close $fh
    spice::spiceinit $dir
    set h s[incr nsession]
    set cwd [pwd]
    cd $dir
    set chan [open "|ngspice -p run.sp 2>@1" r+]
    cd $cwd
    fconfigure $chan -buffering line
    set log [open [file join $dir run.log] w]
    set sessions($h) [dict create chan $chan log $log dir $dir body $body now 0]
    spice::send $h "echo session $name"
    return $h
}

# Send one command; return its output. An ngspice error, a dead simulator or a failed measure that
# is not listed in may_fail ends the session with a Tcl error.
proc spice::send {h cmd {may_fail {}}} {
    variable sessions
    set s $sessions($h)
    set chan [dict get $s chan]
    set log [dict get $s log]
    puts $log "> $cmd"
    if {[catch {puts $chan $cmd; puts $chan "echo @@done@@"}]} {
        spice::abort $h "ngspice stopped before '$cmd'"
    }
    set out {}
    while {1} {
        if {[gets $chan line] < 0} {
            puts $log [join $out \n]
            spice::abort $h "ngspice stopped during '$cmd'"
        }
        if {[string trim $line] eq "@@done@@"} { break }
        lappend out $line
    }
    set text [join $out \n]
    puts $log $text
    flush $log
    foreach pat {{Error} {error:} {Fatal} {timestep too small}} {
        if {[string first $pat $text] >= 0} {
            spice::abort $h "ngspice reported '$pat' after '$cmd'"
        }
    }
    # a pause at a stop condition is reported by doAnalyses too, sometimes with the text of an
    # error that the operating point recovered from: only a doAnalyses line after no stop fails
    set paused 0
    foreach line $out {
        if {[string match "*condition met: stop*" $line]} { set paused 1; continue }
        if {[string match *doAnalyses:* $line] && !$paused} {
            spice::abort $h "ngspice reported '[string trim $line]' after '$cmd'"
        }
        if {[string trim $line] ne ""} { set paused 0 }
    }
    if {[catch {spice::figures $text [dict get $s dir] $may_fail} figs]} {
        spice::abort $h $figs
    }
    return $text
}

# Run the transient on to time t (s): the first call starts it, later calls resume it.
proc spice::advance {h t} {
    variable sessions
    spice::send $h "stop when time = $t"
    if {[dict exists $sessions($h) started]} {
        set out [spice::send $h resume]
    } else {
        dict set sessions($h) started 1
        set out [spice::send $h [dict get $sessions($h) tran]]
    }
    if {[string first "condition met" $out] < 0} {
        spice::abort $h "the transient ended before $t s"
    }
    spice::send $h "let t_now = time\[length(time)-1\]"
    set figs [spice::figures [spice::send $h "print t_now"] "" {}]
    set now [expr {[dict exists $figs t_now] ? [dict get $figs t_now] : ""}]
    if {$now eq "" || $now < $t * (1 - 1e-9)} {
        spice::abort $h "the transient stopped at '$now' s, before $t s"
    }
    dict set sessions($h) now $now
}

# The transient of a session: 'tran' with its stop time set far enough for every advance.
proc spice::set_tran {h line} {
    variable sessions
    dict set sessions($h) tran $line
}

proc spice::measure {h line {may_fail {}}} {
    variable sessions
    set text [spice::send $h $line $may_fail]
    return [spice::figures $text [dict get $sessions($h) dir] $may_fail]
}

proc spice::finish {h} {
    variable sessions
    set s $sessions($h)
    spice::tally [dict get $s body] [dict get $s now]
    catch {puts [dict get $s chan] quit}
    catch {close [dict get $s chan]}
    close [dict get $s log]
    unset sessions($h)
}

proc spice::abort {h why} {
    variable sessions
    set dir [dict get $sessions($h) dir]
    spice::tally [dict get $sessions($h) body] [dict get $sessions($h) now]
    catch {exec kill [pid [dict get $sessions($h) chan]]}
    catch {close [dict get $sessions($h) chan]}
    catch {close [dict get $sessions($h) log]}
    unset sessions($h)
    error "spice: $why in $dir; see run.log"
}

# Count the cycles of a transient of length tstop (s) on the circuit that body instantiates.
proc spice::tally {body tstop} {
    variable period; variable cycles
    if {$period <= 0} { return }
    if {[regexp -nocase -line {^\s*x\S+\s.*\sisldsm_core\s*$} $body]} {
        set kind chip
    } elseif {[regexp -nocase -line {^\s*x\S+\s.*\sisldsm_int1\s*$} $body]} {
        set kind openloop
    } else {
        return
    }
    dict incr cycles $kind [expr {int(round($tstop / $period))}]
}

proc spice::print_cycles {} {
    variable cycles
    dict for {k n} $cycles { puts "${k}_cycles = $n" }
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
