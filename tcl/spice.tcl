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
    # precise: leaf benches, the amp staircase, loop gains, noise. Whole-chip transients (kind
    # chip) take their options from chip_methods below, at ngspice's default gmin, abstol and
    # vntol; the tighter abstol and vntol of 'precise' let a trim at ss_cold die at a clock edge
    # (see the note on whole-chip transients). trtol 30, reltol 1e-3 and KLU each stop the whole
    # chip somewhere.
    # clocked: the amp bench's staircases (amp1's and amp2's), trapezoidal at ngspice's default
    # abstol, vntol and gmin: at all five corners on the extracted amp1 they gave the gains within
    # 0.04 dB, the swings within the 10 mV grid and e_step_part_mv within 3 uV of 'precise', in
    # 15-26 % less time; int1's residue moved by up to 40 % of itself, so it stays 'precise'
    # (notes, the staircases with trapezoidal integration).
    variable opts [dict create \
        precise ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15" \
        clocked ".option method=trap reltol=1e-4"]
    # Whole-chip transients stop now and then with 'Timestep too small' at a clock edge (the
    # comparator's regeneration, the clock generator's input inverter). A stop is fixed by the run's
    # sequence of time points: the same deck stops at the same time point every time. So a run that
    # stops runs again from its start (see the note on whole-chip transients):
    #  - first with each method of chip_methods in turn: trapezoidal (30 % cheaper a cycle, and the
    #    fewest stops at ff_hot), then gear (the fewest at ss_cold);
    #  - then, up to chip_replays times, the attempt that went farthest once more with a pause
    #    (stop when time, resume) pause_lead before each stop that it met, pause_lead longer on each
    #    replay. Up to that pause the replay is the same run; the pause puts a time point there and
    #    the run goes on by another sequence of time points, past the stop.
    # A run that stops in every attempt fails. The two methods agree (at tt, 25 cycles of the tone:
    # the VDDA current within 0.01 %, x1 within 0.5 mV).
    variable chip_methods [list \
        ".option method=trap reltol=1e-4" \
        ".option method=gear reltol=1e-4"]
    variable chip_replays 2
    variable pause_lead 2e-9
    # Under signoff a run is one attempt: signoff voids a bench run in which ngspice reported an
    # error, so a second attempt would give no figure either. The runs below start with gear,
    # since trapezoidal stops them (a stop is fixed by the deck, so it recurs in every CI run of
    # the same circuit): {run name pattern, corner} of each, with the sign-off run that showed it.
    # Records of the circuit with the PH2 refresh and the tail replica (CI run of 2026-12-24 on
    # commit 585da2b):
    #   trim sessions at fs_cold: gear ran all of them (trim bench, amp, noise and mod's trims)
    #   mod at ff_hot and sf_hot: trapezoidal stopped the tone at 45.7159 and 89.0804 us
    # The start-up's two cases, each a run of its own (benches/startup_ramp.sp and
    # startup_release.sp, the signoff decks run alone at all five corners with both methods):
    # trapezoidal stopped the ramp at tt (10.5609 us) and ran the nine others; gear stopped the
    # release at ff_hot (16.4188 us) and ran the nine others.
    # Records of the drawing whose capacitor bottom plates stand 0.6 um apart (CI run of 2026-12-26
    # on commit 5a380e0): trapezoidal stopped the trim bench's trims at ss_cold (samples 1 and 2,
    # 20.7194 and 22.2819 us) and at sf_hot (sample 2, 3.52978 us), and the start-up ramp at ff_hot
    # (8.60623 us); gear ran the four samples at both corners (`signoff sim ... trim`).
    variable gear_first {{trim_* fs_cold} {mod ff_hot} {mod sf_hot} {startup_ramp tt}
        {trim_trim ss_cold} {trim_trim sf_hot} {startup_ramp ff_hot}}
    # The runs whose first attempt pauses, {run name pattern, corner, times (s)}, since both methods
    # stop them: the pause puts a time point there, and the run goes on by another sequence of time
    # points (as a replay of the ladder does, but in signoff's one attempt). Gear stopped the
    # start-up ramp at ff_hot at 13.2938 us (`signoff sim ... startup`, the drawing above); paused
    # 2 ns before, it ran through (settle_us 7.02).
    variable first_pauses {{startup_ramp ff_hot {1.32918e-05}}}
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
# kind chip: a whole-chip transient, run as spice::next_attempt says; history holds the attempts
# made so far ({options pauses stop_time} each), and the later attempts run in NAME/retryN.
proc spice::run {name c body {may_fail {}} {kind precise} {history {}}} {
    variable opts
    set pauses {}
    if {$kind eq "chip"} {
        set base [regsub {/retry[0-9]+$} $name {}]
        lassign [spice::next_attempt $history $base $c] options pauses
        set run_body [spice::with_pauses $body $pauses]
    } else {
        set options [dict get $opts $kind]
        set run_body $body
    }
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
    puts $fh $run_body
    puts $fh ".end"
    close $fh
    spice::spiceinit $dir
    set cwd [pwd]
    cd $dir
    if {[regexp -line {^\s*tran\s+\S+\s+(\S+)} $body -> tstop]} {
        spice::tally $body [spice::number $tstop]
    }
    set status [catch {exec ngspice -b run.sp >& run.log} err]
    cd $cwd
    set log [spice::slurp [file join $dir run.log]]
    if {$kind eq "chip" && [spice::timestep_stop $log]} {
        spice::after_stop history [list $options $pauses] $log $base $c "$dir/run.log"
        return [spice::run $base/retry[llength $history] $c $body $may_fail $kind $history]
    }
    if {$status} {
        error "spice: ngspice failed in $dir ($err); see run.log"
    }
    set log [spice::drop_pauses $log [llength $pauses] $dir]
    foreach pat {{Error} {error:} {Fatal} {timestep too small} {simulation interrupted} {doAnalyses:}} {
        if {[string first $pat $log] >= 0} {
            error "spice: ngspice reported '$pat' in $dir/run.log"
        }
    }
    return [spice::figures $log $dir $may_fail]
}

proc spice::timestep_stop {text} {
    return [string match -nocase "*timestep too small*" $text]
}

# The time (s) at which ngspice stopped a run, from its report.
proc spice::stop_time {text} {
    if {![regexp -nocase {timestep too small; time = ([-+0-9.eE]+)} $text -> t]} {
        error "spice: a stop with no time in the report: [string range $text 0 200]"
    }
    return $t
}

# The first record of RECORDS ({run name pattern, corner, ...} each) that names a whole-chip run
# NAME (its first folder) at corner dict C, or "" when none does.
proc spice::record_for {records name c} {
    set first [lindex [split $name /] 0]
    set cname [expr {[dict exists $c name] ? [dict get $c name] : ""}]
    foreach r $records {
        if {[string match [lindex $r 0] $first] && [lindex $r 1] eq $cname} { return $r }
    }
    return ""
}

# The methods of a whole-chip run named NAME at corner dict C, in the order it tries them.
proc spice::methods_for {name c} {
    variable chip_methods; variable gear_first
    if {[spice::record_for $gear_first $name $c] ne ""} { return [lreverse $chip_methods] }
    return $chip_methods
}

# The pauses of the first attempt of a whole-chip run named NAME at corner dict C (first_pauses).
proc spice::first_pauses {name c} {
    variable first_pauses
    return [lindex [spice::record_for $first_pauses $name $c] 2]
}

# The next attempt of a whole-chip transient named NAME at corner C after the attempts in history
# ({options pauses stop_time} each): {options pauses}, or "" when none is left.
proc spice::next_attempt {history {name ""} {c {}}} {
    variable chip_replays; variable pause_lead
    set methods [spice::methods_for $name $c]
    set n [llength $history]
    if {$n && [spice::under_signoff]} { return "" }
    set m [llength $methods]
    if {$n == 0} { return [list [lindex $methods 0] [spice::first_pauses $name $c]] }
    if {$n < $m} { return [list [lindex $methods $n] {}] }
    set k [expr {$n - $m + 1}]
    if {$k > $chip_replays} { return "" }
    lassign [lindex [lsort -real -index 2 $history] end] options pauses tstop
    lappend pauses [expr {$tstop - $k * $pause_lead}]
    return [list $options [lsort -real -unique $pauses]]
}

# After a stop of a whole-chip run named NAME at corner C in the attempt {options pauses}, with
# TEXT the report of the stop and WHERE its log: the attempt goes on the history (a variable of the
# caller), and the next attempt is announced; with none left, the run fails.
proc spice::after_stop {history_var attempt text name c where} {
    upvar $history_var history
    set t [spice::stop_time $text]
    lappend history [list {*}$attempt $t]
    set next [spice::next_attempt $history $name $c]
    if {$next eq ""} {
        error "spice: ngspice stopped $name with 'Timestep too small' in each of its\
               [llength $history] attempts (one under signoff); the last at $t s, in $where"
    }
    puts "spice: $name stopped with 'Timestep too small' at $t s (see $where); run again from\
          its start: [spice::attempt_text $next]"
}

# An attempt in words, for the log.
proc spice::attempt_text {attempt} {
    lassign $attempt options pauses
    regexp {method=(\w+)} $options -> method
    if {![llength $pauses]} { return "method $method" }
    return "method $method, pausing at [join $pauses {, }] s"
}

# BODY with a pause at each time of pauses: 'stop when' lines before its tran line and as many
# 'resume' lines after it.
proc spice::with_pauses {body pauses} {
    if {![llength $pauses]} { return $body }
    if {![regexp -line {^\s*tran\s.*$} $body line]} {
        error "spice: no tran line in a whole-chip run"
    }
    set pre {}
    foreach p $pauses { lappend pre "stop when time = $p" }
    set post [lrepeat [llength $pauses] resume]
    set i [string first $line $body]
    set new "[join $pre \n]\n$line\n[join $post \n]"
    return [string replace $body $i [expr {$i + [string length $line] - 1}] $new]
}

# The log of a batch run with n pauses, less what each pause prints: a 'tran simulation
# interrupted' line and the doAnalyses line before it. A count other than n fails the run.
proc spice::drop_pauses {log n dir} {
    set out {}
    set seen 0
    foreach line [split $log \n] {
        if {[string match "*simulation interrupted*" $line]} {
            incr seen
            # the doAnalyses line before it, with the blank lines between
            set k [llength $out]
            while {$k > 0 && [string trim [lindex $out [expr {$k - 1}]]] eq ""} { incr k -1 }
            if {$k > 0 && [string match "*doAnalyses:*" [lindex $out [expr {$k - 1}]]]} {
                set out [lrange $out 0 [expr {$k - 2}]]
            }
            continue
        }
        lappend out $line
    }
    if {$seen != $n} {
        error "spice: the run in $dir paused $seen times, not $n; see run.log"
    }
    return [join $out \n]
}

# A continuing run: the deck without a .control block, driven one command at a time through
# ngspice's pipe mode, so that a procedure can read a figure and then change a source (alter) before
# the transient goes on (the production trim). spice::session returns a handle for spice::send and
# spice::finish; every command and its output go to run.log in the run folder.
namespace eval spice {
    variable sessions
    variable nsession 0
}

# kind chip: attempt is {options pauses} of spice::next_attempt (the first attempt if none is
# given); spice::advance pauses at each time of pauses on its way.
proc spice::session {name c body {kind chip} {attempt {}}} {
    variable opts; variable sessions; variable nsession
    set dir [spice::folder $name]
    set fh [open [file join $dir run.sp] w]
    puts $fh "* isldsm run $name at [dict get $c name], [dict get $c vdd] V, [dict get $c temp] C"
    puts $fh [spice::header $c]
    set pauses {}
    if {$kind eq "chip"} {
        if {$attempt eq ""} { set attempt [spice::next_attempt {} $name $c] }
        lassign $attempt options pauses
        puts $fh $options
    } else {
        puts $fh [dict get $opts $kind]
    }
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
    set sessions($h) [dict create chan $chan log $log dir $dir body $body now 0 pauses $pauses]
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
    foreach line $out {
        if {[spice::timestep_stop $line]} {
            spice::abort $h "ngspice reported '[string trim $line]' after '$cmd'"
        }
    }
    foreach pat {{Error} {error:} {Fatal}} {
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

# Run the transient on to time t (s): the first call starts it, later calls resume it. On the way
# it pauses at each of the session's pauses (spice::next_attempt) that falls before t.
proc spice::advance {h t} {
    variable sessions
    foreach p [dict get $sessions($h) pauses] {
        if {$p > [dict get $sessions($h) now] && $p < $t} { spice::advance_to $h $p }
    }
    spice::advance_to $h $t
}

proc spice::advance_to {h t} {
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

# A SPICE number with its scale suffix (24u, 3.125n, 1meg) as a Tcl double.
proc spice::number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$} $text -> v sfx]} {
        error "spice: '$text' is not a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    return [expr {$v * [dict get $scale [string tolower $sfx]]}]
}

# Count the cycles of a transient of length tstop (s) on the circuit that body instantiates.
proc spice::tally {body tstop} {
    variable period; variable cycles
    if {$period <= 0} { return }
    # each instance of the circuit counts (the start-up deck holds two whole modulators)
    if {[set n [regexp -all -nocase -line {^\s*x\S+\s.*\sisldsm_core\s*$} $body]]} {
        set kind chip
    } elseif {[set n [regexp -all -nocase -line {^\s*x\S+\s.*\sisldsm_int1\s*$} $body]]} {
        set kind openloop
    } else {
        return
    }
    dict incr cycles $kind [expr {$n * int(round($tstop / $period))}]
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
