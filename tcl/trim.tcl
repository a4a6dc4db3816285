# trim.tcl -- the production trim of isldsm (the architecture, Production trim): the tester
# procedure, run on the whole modulator at 1.2 V and 27 C with INP = INN = VCM and CLK running.
# One continuing transient a search: the code pins are changed between windows, as a tester writes
# the trim register while the clock runs, so no trial starts again from RST.
#
#   trim::settle H         the settling test: 4-cycle averages of the VDDA current from the moment
#                          the code was applied, until two successive ones agree within 0.25 % (the
#                          later is the current); more than 64 cycles at one code is an error
#   trim::search C         5-bit successive approximation towards the target from code 16, then the
#                          better of the final code and its upper neighbour; returns a dict
#   trim::measure_current C CODE   the same test at one code, in a run of its own (the held grid)
#
# The target is the typical current at the nominal code 16 (TARGET_UA below), a constant of the
# product that the tester holds. A search that ends at code 0 or 31 is saturated.

source [file join [file dirname [info script]] chip.tcl]

namespace eval trim {
    # VDDA current of the typical corner at code 16, 1.2 V, 27 C (schematic, `make trim CORNER=tt`
    # at nominal mismatch; the run's figure i16_ua).
    variable TARGET_UA 14.49
    variable rst 2              ;# cycles of RST before the first window
    # After a code step the current relaxes with the CMFB's time constant (about 8 cycles, tt);
    # the error left when two successive windows agree is about their difference times tau/win,
    # so 4-cycle windows within 0.25 % hold the current as well as 8-cycle ones within 0.5 %,
    # in 62 cycles a search instead of 90 (tt; see the note on whole-chip transients).
    variable win 4              ;# cycles a window
    variable agree 0.0025       ;# two successive windows within 0.25 %
    variable max_cycles 64
}

# The conditions of the trim: the corner's process and resistor corners at 1.2 V and 27 C.
proc trim::at_tester {c} {
    dict set c vdd 1.2
    dict set c vddd 1.2
    dict set c temp 27
    return $c
}

# One continuing transient of the chip at corner c with the inputs shorted: RST for rst cycles, then
# the code sources are altered between windows as the search goes on. Returns a session handle.
proc trim::start {c code tag {attempt {}} {n 0}} {
    variable rst; variable max_cycles
    set body [chip::circuit $code {dc 0} $rst]
    set name trim_$tag/[dict get $c name]
    if {$n} { append name /retry$n }
    set h [spice::session $name $c $body chip $attempt]
    # stop time: enough for seven codes at their longest; the search stops the run long before
    set tstop [chip::ncycles_time [expr {$rst + 7 * $max_cycles + 8}]]
    spice::send $h "save i(vdda)"
    spice::set_tran $h "tran 5n $tstop 0 20n"
    variable state
    set state($h) [dict create c $c n $rst code $code]
    spice::advance $h [chip::ncycles_time $rst]
    return $h
}

proc trim::done {h} {
    variable state
    unset state($h)
    spice::finish $h
}

proc trim::set_code {h code} {
    variable state
    set c [dict get $state($h) c]
    for {set k 0} {$k < 5} {incr k} {
        set v [expr {($code >> $k) & 1 ? [dict get $c vdd] : 0}]
        spice::send $h "alter vc$k dc = $v"
    }
    dict set state($h) code $code
}

# One window of win cycles from where the run stands: the mean VDDA current in uA.
proc trim::window {h} {
    variable state; variable win
    set n [dict get $state($h) n]
    set a [chip::ncycles_time $n]
    set b [chip::ncycles_time [expr {$n + $win}]]
    spice::advance $h $b
    dict set state($h) n [expr {$n + $win}]
    set figs [spice::measure $h "meas tran iw avg i(vdda) from=$a to=$b"]
    return [expr {-1e6 * [spice::fig $figs iw]}]
}

# The settling test of the tester: windows of win cycles after the code was applied, until two
# successive ones agree within agree; the later is the current. More than max_cycles is an error.
proc trim::settle {h} {
    variable state; variable agree; variable max_cycles; variable win
    set ws [list [trim::window $h]]
    while {1} {
        lappend ws [trim::window $h]
        set a [lindex $ws end-1]
        set b [lindex $ws end]
        if {abs($b - $a) <= $agree * abs($b)} { return $b }
        if {[llength $ws] * $win >= $max_cycles} {
            error "trim: the VDDA current at code [dict get $state($h) code] did not settle within $max_cycles cycles: $ws"
        }
    }
}

# The settled VDDA current (uA) at code, in a run of its own (the held grid).
proc trim::measure_current {c code {tag t}} {
    return [trim::once $c $code $tag trim::settle]
}

proc trim::search {c {tag t}} {
    variable TARGET_UA
    if {$TARGET_UA <= 0} { error "trim: no target current set" }
    return [trim::once $c 16 $tag trim::sar]
}

# One continuing run from RST at code, driven by proc. A run that ngspice stops with 'Timestep too
# small' starts again from RST as spice::next_attempt says (the other method, then the attempt that
# went farthest with a pause before its stop); the search is the same in every attempt, so a
# replay makes the same choices up to its pause. A stop in the last attempt, or any other error,
# fails.
proc trim::once {c code tag proc} {
    set history {}
    while {1} {
        set attempt [spice::next_attempt $history trim_$tag $c]
        set h ""
        if {![catch {set h [trim::start $c $code $tag $attempt [llength $history]]; $proc $h} r]} {
            trim::done $h
            return $r
        }
        set why $r
        if {$h ne ""} { catch {trim::done $h} }
        if {![spice::timestep_stop $why]} { error $why }
        # the session's folder, from spice::abort's message
        set where $why
        if {[regexp { in (\S+); see run\.log} $why -> d]} { set where $d/run.log }
        spice::after_stop history $attempt $why trim_$tag $c $where
    }
}

# The 5-bit successive approximation towards the target, then the better of the final code and
# its upper neighbour, each code measured in the one continuing run.
proc trim::sar {h} {
    variable TARGET_UA
    set seen [dict create]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        trim::set_code $h $trial
        set i [trim::settle $h]
        dict set seen $trial $i
        puts "trim: code $trial  iana_ua = [format %.4f $i]"
        if {$i <= $TARGET_UA} { set code $trial }
    }
    foreach k [list $code [expr {$code + 1}]] {
        if {$k <= 31 && ![dict exists $seen $k]} {
            trim::set_code $h $k
            dict set seen $k [trim::settle $h]
            puts "trim: code $k  iana_ua = [format %.4f [dict get $seen $k]]"
        }
    }
    set best $code
    if {$code < 31} {
        set up [expr {$code + 1}]
        if {abs([dict get $seen $up] - $TARGET_UA) < abs([dict get $seen $code] - $TARGET_UA)} {
            set best $up
        }
    }
    set i [dict get $seen $best]
    # the step at the chosen code, from its two neighbours that were measured
    if {$best < 31 && [dict exists $seen [expr {$best + 1}]]} {
        set step [expr {100.0 * ([dict get $seen [expr {$best + 1}]] - $i) / $i}]
    } else {
        set step [expr {100.0 * ($i - [dict get $seen [expr {$best - 1}]]) / $i}]
    }
    set r [dict create code $best iana_ua $i \
        iana_err_pct [expr {100.0 * abs($i - $TARGET_UA) / $TARGET_UA}] \
        step_pct $step saturated [expr {$best == 0 || $best == 31}]]
    if {[dict exists $seen 16]} {
        dict set r spread_pct [expr {100.0 * ([dict get $seen 16] - $TARGET_UA) / $TARGET_UA}]
    }
    return $r
}

# The code a chip bench holds: under signoff, or with no integer code given, the trim at the
# tester's conditions (its result dict); else the given code (design work), as {code N}.
proc trim::code_for {c code tag} {
    if {[info exists ::env(SIGNOFF_CORNER)] || ![string is integer -strict $code]} {
        return [trim::search [trim::at_tester $c] $tag]
    }
    return [dict create code $code]
}

# The current with the code held over the supply and temperature extremes (R2), as ratios to the
# trimmed current.
proc trim::held {c code i_trim} {
    set r {}
    foreach vdd {1.08 1.32} {
        foreach temp {0 70} {
            set h $c
            dict set h vdd $vdd
            dict set h vddd $vdd
            dict set h temp $temp
            set i [trim::measure_current $h $code held_${vdd}_$temp]
            lappend r [list $vdd $temp $i [expr {$i / $i_trim}]]
        }
    }
    return $r
}

proc trim::main {argv} {
    set c [corner::from_signoff]
    set held [expr {$c eq ""}]
    if {$c eq ""} {
        if {[llength $argv] != 1} { error "usage: tclsh tcl/trim.tcl CORNER" }
        set c [corner::resolve [lindex $argv 0]]
    }
    set t [trim::at_tester $c]
    puts "trim: corner [dict get $c name], process [dict get $c process], at 1.2 V and 27 C, target [format %.4f $trim::TARGET_UA] uA"
    set r [trim::search $t trim]
    if {[dict get $r saturated]} {
        puts "trim: SATURATED at code [dict get $r code]"
    }
    puts "target_ua = [format %.4f $trim::TARGET_UA]"
    puts "spread_pct = [format %.3f [dict get $r spread_pct]]"
    puts "step_pct = [format %.3f [dict get $r step_pct]]"
    puts "saturated = [dict get $r saturated]"
    puts "code = [dict get $r code]"
    puts "iana_ua = [format %.4f [dict get $r iana_ua]]"
    if {$held} {
        set lo 1e9; set hi 0
        foreach h [trim::held $c [dict get $r code] [dict get $r iana_ua]] {
            lassign $h vdd temp i ratio
            puts "held at $vdd V, $temp C: iana_ua = [format %.4f $i], ratio = [format %.4f $ratio]"
            set lo [expr {min($lo, $ratio)}]; set hi [expr {max($hi, $ratio)}]
        }
        puts "held_ratio_min = [format %.4f $lo]"
        puts "held_ratio_max = [format %.4f $hi]"
    }
    puts "iana_err_pct = [format %.3f [dict get $r iana_err_pct]]"
    spice::print_cycles
}

if {[info exists argv0] && [file tail $argv0] eq "trim.tcl"} {
    if {[catch {trim::main $argv} err]} { puts stderr "trim: $err"; exit 1 }
}
