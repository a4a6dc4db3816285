# trim.tcl -- the production trim of isldsm (the architecture, Production trim): the tester
# procedure, run on the whole modulator at 1.2 V and 27 C with INP = INN = VCM and CLK running.
#
#   trim::measure_current C CODE   the VDDA current at CODE: 8-cycle averages after RST until two
#                                  successive ones agree within 0.5 % (at most 64 cycles, else an error)
#   trim::search C                 5-bit successive approximation towards the target, then the better
#                                  of the final code and its neighbour; returns a dict of the result
#
# The target is the typical current at the nominal code 16 (TARGET_UA below), a constant of the
# product that the tester holds. A search that ends at code 0 or 31 is saturated.

source [file join [file dirname [info script]] chip.tcl]

namespace eval trim {
    # VDDA current of the typical corner at code 16, 1.2 V, 27 C (schematic, `make trim CORNER=tt`
    # at nominal mismatch; the run's figure i16_ua).
    variable TARGET_UA 14.49
    variable rst 2              ;# cycles of RST before the first window
    variable win 8              ;# cycles a window
    variable agree 0.005        ;# two successive windows within 0.5 %
    variable max_cycles 64
}

# The conditions of the trim: the corner's process and resistor corners at 1.2 V and 27 C.
proc trim::at_tester {c} {
    dict set c vdd 1.2
    dict set c vddd 1.2
    dict set c temp 27
    return $c
}

# Run the chip at code for n cycles after RST; return the list of window averages in uA.
proc trim::windows {c code n tag} {
    variable rst; variable win
    set body [chip::circuit $code {dc 0} $rst]
    set t0 [chip::ncycles_time $rst]
    set tend [chip::ncycles_time [expr {$rst + $n}]]
    set nw [expr {$n / $win}]
    set ctl {}
    lappend ctl ".control" "save i(vdda)" "tran 5n $tend 0 20n"
    for {set k 0} {$k < $nw} {incr k} {
        set a [chip::ncycles_time [expr {$rst + $k * $win}]]
        set b [chip::ncycles_time [expr {$rst + ($k + 1) * $win}]]
        lappend ctl "meas tran iw$k avg i(vdda) from=$a to=$b"
    }
    lappend ctl ".endc"
    set figs [spice::run trim_$tag/[dict get $c name]_c$code $c "$body\n[join $ctl \n]" {} chip]
    set ws {}
    for {set k 0} {$k < $nw} {incr k} {
        lappend ws [expr {-1e6 * [spice::fig $figs iw$k]}]
    }
    return $ws
}

# The settled VDDA current (uA) at code: the later of the first two successive windows that agree.
proc trim::measure_current {c code {tag t}} {
    variable agree; variable max_cycles; variable win
    foreach n [list [expr {3 * $win}] $max_cycles] {
        set ws [trim::windows $c $code $n $tag]
        for {set k 1} {$k < [llength $ws]} {incr k} {
            set a [lindex $ws [expr {$k - 1}]]
            set b [lindex $ws $k]
            if {abs($b - $a) <= $agree * abs($b)} { return $b }
        }
    }
    error "trim: the VDDA current at code $code did not settle within $max_cycles cycles: $ws"
}

proc trim::search {c {tag t}} {
    variable TARGET_UA
    if {$TARGET_UA <= 0} { error "trim: no target current set" }
    set seen [dict create]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set i [trim::measure_current $c $trial $tag]
        dict set seen $trial $i
        puts "trim: code $trial  iana_ua = [format %.4f $i]"
        if {$i <= $TARGET_UA} { set code $trial }
    }
    # the better of the final code and its upper neighbour
    foreach k [list $code [expr {$code + 1}]] {
        if {$k <= 31 && ![dict exists $seen $k]} {
            dict set seen $k [trim::measure_current $c $k $tag]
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
}

if {[info exists argv0] && [file tail $argv0] eq "trim.tcl"} {
    if {[catch {trim::main $argv} err]} { puts stderr "trim: $err"; exit 1 }
}
