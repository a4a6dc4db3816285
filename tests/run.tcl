#!/usr/bin/env tclsh
# tests/run.tcl -- the project's own tests (make test). Each test prints PASS or FAIL with its
# reason; the run exits 1 if any fails. A test that cannot run fails.
#   netlists  every leaf netlist exists, every MOS has junction areas and perimeters, and no ideal
#             source, switch or controlled source sits inside a leaf
#   corners   corner names and process names resolve; a wrong name (nokit) stops with a clear error
#   filters   the sinc2(32) filter and the ideal loop give the tracking error the bench relies on
#   runner    a failed measure and a missing figure fail a run
#   cycles    the cycle count by bench of a sign-off run, and its failures
#   session   a continuing run stops, measures and alters; a failed measure or an early end fails
#   trim      the search and its settling test on a current with a known answer
#   retry     a whole-chip run that ngspice stops runs again as the next attempt; stops in every
#             attempt, or another error, fail
#   leaf      every leaf bench runs at tt without an error or a failed measure
#   decks     the whole-chip and open-loop bench circuits build (both first stages of openloop),
#             and an unknown first stage stops with an error
#   states    the mod bench's state-peak reader (review E1) on made-up samples
#   residue   the amp bench's six-step plan and its worst-of picker (review E2)
#   memfit    the level-shift memory fit (review E3) on sequences made with known p, w and A
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/mod.tcl
source tcl/amp.tcl
set failed 0
proc check {name ok why} {
    global failed
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr failed }
}

# ---- netlists
set cells {isldsm_amp1 isldsm_amp2 isldsm_bias isldsm_tg isldsm_swn isldsm_swp isldsm_preamp isldsm_sal isldsm_srlatch isldsm_clkgen isldsm_dac}
foreach cell $cells {
    set f build/netlist/$cell.spice
    if {![file exists $f]} { check netlist/$cell 0 "no $f (make netlist)"; continue }
    set bad {}
    foreach line [split [spice::slurp $f] \n] {
        if {[regexp -nocase {^\s*x\S*\s.*sg13_lv_(n|p)mos} $line]} {
            foreach k {as= ad= ps= pd=} {
                if {[string first $k $line] < 0} { lappend bad "no $k in: $line" }
            }
        }
        if {[regexp -nocase {^\s*[vibegfhs]\S*\s} $line]} { lappend bad "ideal element: $line" }
    }
    check netlist/$cell [expr {![llength $bad]}] [join [lrange $bad 0 2] "; "]
}

# ---- corners
check corners/names [expr {[corner::names] eq {tt ss_cold ff_hot sf_hot fs_cold}}] "got [corner::names]"
check corners/process [expr {[dict get [corner::resolve ss] name] eq "ss_cold"}] "ss does not stand for ss_cold"
set rc [catch {corner::resolve nokit} msg]
check corners/nokit [expr {$rc && [string match "unknown corner 'nokit'*" $msg]}] "got: $msg"
set rc [catch {exec tclsh tcl/trim.tcl nokit 2>@1} msg]
check corners/trim_nokit [expr {$rc && [string match "*unknown corner 'nokit'*" $msg]}] "got: $msg"

# ---- decks (text only, no simulation: a Tcl error in a bench's circuit would fail every run)
set rc [catch {chip::circuit 16 {dc 0.1} 5} deck]
check decks/circuit [expr {!$rc && [string match "*xdut vdda vddd 0 inp inn*isldsm_core*" $deck]}] "got: [string range $deck 0 200]"
set rc [catch {chip::openloop 16 {dc 0.1} 1 5} deck]
check decks/openloop_int1 [expr {!$rc && [string match "*rinp inps inp 1k*xi1 inp inn x1p x1n *" $deck]}] "got: [string range $deck 0 200]"
set rc [catch {chip::openloop 16 {pwl 0 0.36} 1 5 ideal} deck]
check decks/openloop_ideal [expr {!$rc && [string match "*rinp inps x1p 100*xi1 inp inn x1p_u x1n_u *" $deck]}] "got: [string range $deck 0 200]"
set rc [catch {chip::openloop 16 {dc 0.1} 1 5 nokit} msg]
check decks/openloop_bad [expr {$rc && [string match "*unknown first stage 'nokit'*" $msg]}] "got: $msg"

# ---- filters
set ones {}
for {set i 0} {$i < 100} {incr i} { lappend ones 1.0 }
set y [mod::sinc2 $ones]
check filters/dc [expr {abs([lindex $y 80] - 1.0) < 1e-12}] "sinc2 of ones gives [lindex $y 80]"
set u {}
for {set n 0} {$n < 288} {incr n} { lappend u [mod::u $n] }
set e [mod::track_err [mod::ideal $u] $u]
check filters/ideal [expr {$e < 0.002}] "ideal loop tracking error $e FS"
set e [mod::track_err [lrepeat 288 1] $u]
check filters/stuck [expr {$e > 0.3}] "a stuck bitstream gave only $e FS"

# ---- runner
# the two lines ngspice 45 prints for a measure that fails (seen in a run of a failing .meas)
set rc [catch {spice::figures "x_v = 1.0\n meas tran y when v(a)=5 failed!\n" /tmp {}} msg]
check runner/failed_meas $rc "a failed measure (meas ... failed!) was not caught"
set rc [catch {spice::figures "x_v = 1.0\nError: measure  y  when(WHEN) : out of interval\n" /tmp {}} msg]
check runner/failed_meas_error $rc "a failed measure (Error: measure) was not caught"
set rc [catch {spice::figures "x_v = 1.0\n meas tran y when v(a)=5 failed!\n" /tmp {y}} msg]
check runner/may_fail [expr {!$rc}] "a measure listed as may-fail stopped the run: $msg"
set rc [catch {spice::fig [dict create a 1] b} msg]
check runner/missing $rc "a missing figure was not caught"

# ---- the cycle count of a sign-off run (tests/cases/ci_cycles: run folders written for this test)
set rc [catch {exec tclsh tcl/ci_cycles.tcl tests/cases/ci_cycles/good} out]
check cycles/sum [expr {!$rc && [regexp {total\s+(\d+)\s+(\d+)} $out -> c o] && $c == 934 && $o == 7}] "got: $out"
check cycles/by_bench [expr {[regexp {mod\s+2\s+811\s+7} $out] && [regexp {startup\s+1\s+123\s+0} $out]}] "got: $out"
set rc [catch {exec tclsh tcl/ci_cycles.tcl tests/cases/ci_cycles/missing} out]
check cycles/missing [expr {$rc && [string match "*printed no cycle count*" $out]}] "a run with no count passed: $out"
set rc [catch {exec tclsh tcl/ci_cycles.tcl tests/cases/ci_cycles/nothere} out]
check cycles/no_folder $rc "a missing run folder passed: $out"

# ---- a continuing run (the trim's): stops where asked, reads a measure, alters a source, fails on
# a failed measure and on a dead simulator
set sc [dict create name tt process tt vdd 1.2 vddd 1.2 temp 27 res typ cap typ hbt typ]
set ok [catch {
    set h [spice::session test_session $sc "v1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1n" precise]
    spice::send $h "save v(b)"
    spice::set_tran $h "tran 10n 20u 0 10n"
    spice::advance $h 5e-6
    set v1 [spice::fig [spice::measure $h "meas tran vb1 find v(b) at=4.9e-6"] vb1]
    spice::send $h "alter v1 dc = 2"
    spice::advance $h 10e-6
    set v2 [spice::fig [spice::measure $h "meas tran vb2 find v(b) at=9.9e-6"] vb2]
    spice::finish $h
} err]
check session/alter [expr {!$ok && abs($v1 - 1) < 1e-3 && abs($v2 - (2 - exp(-4.9))) < 1e-3}] "got [expr {$ok ? $err : "$v1 $v2"}]"
set ok [catch {
    set h [spice::session test_session_fail $sc "v1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1n" precise]
    spice::send $h "save v(b)"
    spice::set_tran $h "tran 10n 20u 0 10n"
    spice::advance $h 5e-6
    spice::measure $h "meas tran vb when v(b)=5"
} err]
check session/failed_meas $ok "a failed measure in a session was not caught"
set ok [catch {
    set h [spice::session test_session_end $sc "v1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1n" precise]
    spice::set_tran $h "tran 10n 2u 0 10n"
    spice::advance $h 5e-6
} err]
check session/short_run [expr {$ok && [string match "*ended before*" $err]}] "a transient that ended early was not caught: $err"

# ---- the trim's search and settling test on a current with a known answer (no simulator): the
# VDDA current is a + b code, each code step relaxing with a time constant of tau windows
proc trim_case {a b tau target {noise 0}} {
    set i [interp create]
    $i eval [list set ::env(PDK_ROOT) $::env(PDK_ROOT)]
    $i eval [list source [file join $::root tcl trim.tcl]]
    $i eval [list set trim::TARGET_UA $target]
    $i eval [list set ::model [list $a $b $tau $noise]]
    $i eval {
        lassign $::model a b
        set ::now [expr {$a + 16 * $b}]; set ::to $::now; set ::k 0
        proc trim::set_code {h code} {
            lassign $::model a b
            set ::now [trim::current_of]
            set ::to [expr {$a + $b * $code}]
            set ::k 0
            dict set trim::state($h) code $code
        }
        proc trim::current_of {} {
            lassign $::model a b tau noise
            return [expr {$::to + ($::now - $::to) * exp(-$::k / double($tau)) + $noise * (($::k % 2) ? 1 : -1)}]
        }
        proc trim::window {h} { incr ::k; return [trim::current_of] }
        set trim::state(h) [dict create code 16]
        set r [trim::sar h]
    }
    set r [$i eval {set r}]
    interp delete $i
    return $r
}
set r [trim_case 10.0 0.25 1 14.49]
check trim/code [expr {[dict get $r code] == 18 && ![dict get $r saturated]}] "10 + 0.25 code to 14.49 uA gave $r"
set r [trim_case 10.0 0.25 1 14.61]
check trim/neighbour [expr {[dict get $r code] == 18}] "the nearer neighbour (18 at 14.5, 19 at 14.75) was not taken: $r"
set r [trim_case 10.0 0.25 1 30.0]
check trim/saturated [expr {[dict get $r code] == 31 && [dict get $r saturated]}] "an unreachable target gave $r"
set rc [catch {trim_case 10.0 0.25 2 14.49} r]
check trim/slow_settle [expr {!$rc && [dict get $r code] == 18}] "a current that relaxes over 2 windows gave $r"
set rc [catch {trim_case 10.0 0.25 1 14.49 0.2} msg]
check trim/no_settle [expr {$rc && [string match "*did not settle*" $msg]}] "a current that never settles gave: $msg"

# ---- a whole-chip run that ngspice stops with 'Timestep too small' runs again from its start as
# spice::next_attempt says: the other method, then the attempt that went farthest with a pause
# before its stop (spice::run, trim::once); the simulator is replaced here by procedures, or by a
# stand-in ngspice on PATH, that stop as told
set trap [lindex $spice::chip_methods 0]
set gear [lindex $spice::chip_methods 1]
check retry/methods [expr {[string match *method=trap* $trap] && [string match *method=gear* $gear]}] \
    "the methods are not trapezoidal, then gear: $spice::chip_methods"
set a [spice::next_attempt [list [list $trap {} 4e-7] [list $gear {} 3e-7]]]
check retry/farthest [expr {[lindex $a 0] eq $trap && [lindex $a 1] eq [list [expr {4e-7 - $spice::pause_lead}]]}] \
    "after trap at 4e-7 and gear at 3e-7: $a"
set a [spice::next_attempt [list [list $trap {} 4e-7] [list $gear {} 3e-7] [list $trap {3.98e-7} 6e-7]]]
check retry/second_pause [expr {[lindex $a 1] eq [list 3.98e-7 [expr {6e-7 - 2 * $spice::pause_lead}]]}] \
    "the second replay does not pause before both stops: $a"
check retry/last [expr {[spice::next_attempt [lrepeat [expr {2 + $spice::chip_replays}] [list $trap {} 1e-7]]] eq ""}] \
    "an attempt was left after every attempt stopped"
set fs [corner::resolve fs_cold]
check retry/gear_first [expr {[lindex [spice::next_attempt {} trim_mod $fs] 0] eq $gear &&
    [lindex [spice::next_attempt {} startup_ramp [corner::resolve tt]] 0] eq $gear &&
    [lindex [spice::next_attempt {} startup_release [corner::resolve tt]] 0] eq $trap &&
    [lindex [spice::next_attempt {} mod [corner::resolve ff_hot]] 0] eq $gear &&
    [lindex [spice::next_attempt {} startup_ramp [corner::resolve ss_cold]] 0] eq $trap &&
    [lindex [spice::next_attempt {} mod $fs] 0] eq $trap &&
    [lindex [spice::next_attempt {} trim_mod [corner::resolve tt]] 0] eq $trap}] \
    "the runs listed in gear_first do not start with gear, or others do"
set ffh [corner::resolve ff_hot]
set a [spice::next_attempt {} startup_ramp $ffh]
check retry/first_pauses [expr {[lindex $a 0] eq $gear && [lindex $a 1] eq {1.32918e-05} &&
    [lindex [spice::next_attempt {} startup_ramp [corner::resolve tt]] 1] eq {} &&
    [lindex [spice::next_attempt {} startup_release $ffh] 1] eq {} &&
    [spice::next_attempt [list [list {*}$a 1.4e-05]] startup_ramp $ffh] eq [list $trap {}]}] \
    "the runs listed in first_pauses do not pause in their first attempt only, or others do: $a"
set ::env(SIGNOFF_HEADER) /nonexistent
check retry/signoff_once [expr {[spice::next_attempt [list [list $trap {} 4e-7]]] eq ""}] \
    "under signoff a run had a second attempt"
unset ::env(SIGNOFF_HEADER)
set b [spice::with_pauses "save v(a)\ntran 5n 1e-6 0 20n\nmeas tran x avg v(a)" {1e-7 2e-7}]
check retry/with_pauses [expr {$b eq "save v(a)\nstop when time = 1e-7\nstop when time = 2e-7\ntran 5n 1e-6 0 20n\nresume\nresume\nmeas tran x avg v(a)"}] \
    "got: $b"
check retry/drop_pauses [expr {[spice::drop_pauses "a\ndoAnalyses: Too many iterations\n\ntran simulation interrupted\nb" 1 d] eq "a\nb"}] \
    "a pause's report was not dropped"
check retry/extra_pause [catch {spice::drop_pauses "doAnalyses: x\ntran simulation interrupted" 0 d}] \
    "an interruption in a run without pauses was not caught"
proc retry_case {stops {why "doAnalyses: TRAN:  Timestep too small; time = 4e-07, timestep = 2.5e-20"}} {
    set i [interp create]
    $i eval [list set ::env(PDK_ROOT) $::env(PDK_ROOT)]
    $i eval [list source [file join $::root tcl trim.tcl]]
    $i eval [list set ::stops $stops]
    $i eval [list set ::why $why]
    $i eval {
        set ::starts {}
        proc trim::start {c code tag {attempt {}} {n 0}} { lappend ::starts $n; return h$n }
        proc trim::done {h} {}
        proc fake {h} {
            if {[llength $::starts] <= $::stops} { error "spice: ngspice reported '$::why' after 'tran'" }
            return ok
        }
    }
    set rc [$i eval {catch {trim::once {} 16 t fake} r}]
    set r [list $rc [$i eval {set r}] [$i eval {set ::starts}]]
    interp delete $i
    return $r
}
lassign [retry_case 1] rc r starts
check retry/once [expr {!$rc && $r eq "ok" && $starts eq "0 1"}] "one stop: $rc $r, starts $starts"
lassign [retry_case 3] rc r starts
check retry/thrice [expr {!$rc && $r eq "ok" && $starts eq "0 1 2 3"}] "three stops: $rc $r, starts $starts"
lassign [retry_case 4] rc r starts
check retry/every [expr {$rc && $starts eq "0 1 2 3"}] "four stops were not an error: $rc $r, starts $starts"
lassign [retry_case 1 "Error: measure failed"] rc r starts
check retry/other [expr {$rc && $starts eq "0"}] "another error was run again: $rc $r, starts $starts"
# spice::run with a stand-in ngspice: a run whose options name a method in STOP and that has fewer
# than NEED pauses stops at the time that the method's entry of AT gives
proc run_case {stop need} {
    set bin [file join $::root build test_bin]
    file mkdir $bin
    set fh [open [file join $bin ngspice] w]
    puts $fh "#!/bin/sh"
    puts $fh "# stand-in for ngspice (tests/run.tcl): stops as told, else prints what it was given"
    puts $fh "pauses=\$(grep -c '^stop when time' run.sp)"
    puts $fh "for m in $stop; do"
    puts $fh "  if grep -q \"method=\$m\" run.sp && \[ \$pauses -lt $need \]; then"
    puts $fh "    t=4e-07; \[ \$m = gear \] && t=3e-07"
    puts $fh "    echo \"doAnalyses: TRAN:  Timestep too small; time = \$t, timestep = 2.5e-20\"; exit 1"
    puts $fh "  fi"
    puts $fh "done"
    puts $fh "i=0; while \[ \$i -lt \$pauses \]; do echo 'doAnalyses: Too many iterations without convergence'; echo 'tran simulation interrupted'; i=\$((i+1)); done"
    puts $fh "grep -o 'method=\[a-z\]*' run.sp | sed 's/method=/used_/; s/\$/ = 1/'"
    puts $fh "echo \"pauses = \$pauses\""
    close $fh
    file attributes [file join $bin ngspice] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set rc [catch {spice::run test_retry [corner::resolve tt] "v1 a 0 1\n.control\ntran 5n 1e-6 0 20n\n.endc" {} chip} r]
    set ::env(PATH) $path
    file delete -force $bin
    return [list $rc $r]
}
lassign [run_case "" 0] rc r
check retry/run_first [expr {!$rc && [dict exists $r used_trap] && [dict get $r pauses] == 0}] "a run with no stop: $rc $r"
lassign [run_case "trap" 1] rc r
check retry/run_second [expr {!$rc && [dict exists $r used_gear] && [file exists build/run/test_retry/retry1/run.sp]}] "a stop under trap: $rc $r"
lassign [run_case "trap gear" 1] rc r
check retry/run_replay [expr {!$rc && [dict exists $r used_trap] && [dict get $r pauses] == 1 &&
    [string match "*stop when time = [expr {4e-7 - $spice::pause_lead}]\n*" [spice::slurp build/run/test_retry/retry2/run.sp]]}] \
    "stops under both methods: $rc $r"
lassign [run_case "trap gear" 9] rc r
check retry/run_all [expr {$rc && [string match "*Timestep too small*4 attempts*" $r]}] "stops in every attempt were not an error: $rc $r"

# ---- the integrators' states (mod::state_peak): max minus min over the ends of PH1 and PH2, with
# the phase and cycle of each extreme; the extremes in either phase and either order
set sp [mod::state_peak {{0 ph1 0.10} {0 ph2 -0.20} {1 ph1 0.31} {1 ph2 0.05}}]
check states/peak [expr {abs([dict get $sp vpp] - 0.51) < 1e-12 && [dict get $sp max_at] eq {ph1 1} &&
    [dict get $sp min_at] eq {ph2 0}}] "got $sp"
set sp [mod::state_peak {{0 ph1 -0.20} {0 ph2 0.10} {1 ph1 0.05} {1 ph2 0.31}}]
check states/peak_other [expr {abs([dict get $sp vpp] - 0.51) < 1e-12 && [dict get $sp max_at] eq {ph2 1} &&
    [dict get $sp min_at] eq {ph1 0} && [dict get $sp max] == 0.31 && [dict get $sp min] == -0.20}] "got $sp"
set sp [mod::state_peak {{7 ph2 -0.4} {3 ph1 -0.1}}]
check states/negative [expr {abs([dict get $sp vpp] - 0.3) < 1e-12 && [dict get $sp max_at] eq {ph1 3}}] "two negative states gave $sp"
foreach {tag bad} {empty {} phase {{0 ph3 0.1}} text {{0 ph1 abc}} nan {{0 ph1 NaN}} short {{0 ph1}} cycle {{x ph1 0.1}}} {
    check states/bad_$tag [catch {mod::state_peak $bad}] "a sample list '$bad' was read"
}
check states/times [expr {$mod::t_ph1 < $chip::T / 2 && $mod::t_ph1 > $chip::T / 2 - 20e-9 &&
    $mod::t_ph2 < $chip::T && $mod::t_ph2 > $chip::T - 20e-9}] "the ends of PH1 and PH2 are not read just before the clock's edges"

# ---- the residue's six steps (amp::residue_plan, amp::input_for) and the worst of them
set x 0.0; set got {}; set first {}
foreach p [amp::residue_plan] {
    lassign $p d m
    if {$m eq "1"} { lappend got [format "%.3f %+.3f" $x [expr {0.4 * $d}]] }
    if {$m eq "rst"} { lappend first [format "%.3f %+.3f" $x [expr {0.4 * $d}]] }
    set x [expr {$x + 0.4 * $d}]
}
set want {{0.000 +0.300} {0.000 -0.300} {-0.250 -0.300} {-0.250 +0.300} {0.250 +0.300} {0.250 -0.300}}
check residue/plan [expr {[lsort $got] eq [lsort $want]}] "the plan's steps from rest (ideal x1) are $got"
check residue/plan_rst [expr {$first eq {{0.000 +0.300}} && [lindex [amp::residue_plan] 0 1] eq "rst"}] \
    "the plan does not start with amp::residual's step from 0 right after RST: $first"
set held 1; set prev ""
foreach p [amp::residue_plan] {
    if {[lindex $p 1] eq "1"} {
        if {[llength $prev] < $amp::hold || [lsearch -not -exact [lrange $prev end-[expr {$amp::hold - 1}] end] {0 0}] >= 0} { set held 0 }
    }
    lappend prev $p
}
check residue/plan_hold $held "a step from rest comes without $amp::hold hold cycles before it"
set ok 1
foreach d {0.75 -0.75 0.125 0.5 0} {
    foreach bp {0 1} {
        lassign [amp::input_for $d $bp] u b
        set v [expr {$b ? 0.5 : -0.5}]
        if {abs($u - $v - $d) > 1e-12 || abs($u) > 0.5 + 1e-12 || ($d == 0 && $b != $bp)} { set ok 0 }
    }
}
check residue/input [expr {$ok && [catch {amp::input_for 1.2 0}]}] "u and BIT do not give u - v, or a step beyond reach was taken"
set ra [dict create start_v -0.25 step_v 0.3 residue_pct 0.047]
set rb [dict create start_v 0.25 step_v 0.3 residue_pct 0.112]
set rc_ [dict create start_v 0.0 step_v -0.3 residue_pct 0.081]
check residue/worst [expr {[dict get [amp::worst_residue [list $ra $rb $rc_]] start_v] == 0.25}] "the worst of 0.047, 0.112, 0.081 was not 0.112"
check residue/worst_reversed [expr {[dict get [amp::worst_residue [list $rc_ $rb $ra]] start_v] == 0.25}] "the worst of 0.081, 0.112, 0.047 was not 0.112"
check residue/worst_first [expr {[dict get [amp::worst_residue [list $rb $ra]] residue_pct] == 0.112 &&
    [dict get [amp::worst_residue [list $ra $rb]] residue_pct] == 0.112}] "the worst was not taken from the first or the last place"
check residue/empty [catch {amp::worst_residue {}}] "no rows gave a worst"
check residue/garbled [catch {amp::worst_residue [list $ra [dict create start_v 0 residue_pct abc]]}] "a row with residue_pct abc was read"
check residue/missing [catch {amp::worst_residue [list $ra [dict create start_v 0 step_v 0.3]]}] "a row without residue_pct was read"

# ---- the memory fit (amp::memory_fit) on the residue plan's x1, with e = e0 - x1/A + m and
# m[n] = p m[n-1] - w dx1[n] made with known p, w, A (and a small deterministic ripple)
proc memfit_case {p w A e0 {ripple 0}} {
    set x 0.0; set m 0.0; set xs [list 0.0]; set es [list $e0]; set k 0
    foreach pl [amp::residue_plan] {
        set xn [expr {$x + 0.4 * [lindex $pl 0]}]
        set m [expr {$p * $m - $w * ($xn - $x)}]
        set x $xn
        lappend xs $x
        lappend es [expr {$e0 - $x / $A + $m + $ripple * sin(1.7 * [incr k])}]
    }
    return [list $xs $es]
}
proc memfit_near {f p w A tol} {
    return [expr {abs([dict get $f pole] - $p) < $tol && abs([dict get $f weight] / $w - 1) < $tol &&
        abs([dict get $f gain] / $A - 1) < $tol}]
}
lassign [memfit_case 0.64 4.9e-3 300 0.5e-3] xs es
set rc [catch {amp::memory_fit $xs $es} f]
check memfit/known [expr {!$rc && [memfit_near $f 0.64 4.9e-3 300 1e-6] && abs([dict get $f offset] - 0.5e-3) < 1e-9 &&
    [dict get $f rms] < 1e-9}] "p 0.64, w 4.9 mV/V, A 300 gave $f"
lassign [memfit_case 0.64 4.9e-3 300 0.5e-3 20e-6] xs es
set rc [catch {amp::memory_fit $xs $es} f]
check memfit/ripple [expr {!$rc && [memfit_near $f 0.64 4.9e-3 300 0.02] && abs([dict get $f rms] - 20e-6 / sqrt(2)) < 5e-6}] \
    "with 20 uV of ripple: $f"
lassign [memfit_case 0.3 9.8e-3 150 0] xs es
set rc [catch {amp::memory_fit $xs $es} f]
check memfit/double [expr {!$rc && [memfit_near $f 0.3 9.8e-3 150 1e-6]}] "p 0.3, w 9.8 mV/V, A 150 gave $f"
lassign [memfit_case 0.64 -4.9e-3 300 0] xs es
set rc [catch {amp::memory_fit $xs $es} f]
check memfit/sign [expr {!$rc && [memfit_near $f 0.64 -4.9e-3 300 1e-6]}] "a memory of the other sign gave $f"
lassign [memfit_case 0.64 4.9e-3 300 0] xs es
set neg {}; foreach e $es { lappend neg [expr {-$e}] }
check memfit/swapped_e [catch {amp::memory_fit $xs $neg}] "e of the wrong sign (a gain of -300) gave a fit"
set bent {}; set inside 0
foreach x $xs e $es { lappend bent [expr {abs($x) > 0.4 ? $e - 2e-3 * $x : $e}]; if {abs($x) <= 0.4} { incr inside } }
set rc [catch {amp::memory_fit $xs $bent 0.4} f]
check memfit/window [expr {!$rc && [memfit_near $f 0.64 4.9e-3 300 1e-6] && [dict get $f rows] == $inside - 1}] \
    "a bend beyond 0.4 V (2 mV/V) reached the fit over |x1| <= 0.4 V: $f"
# what RST's release leaves in e (a 0.3 mV decay over the first cycles) stays out of rows from 9 on
set kicked {}; set k 0
foreach e $es { lappend kicked [expr {$e + 3e-4 * exp(-$k / 1.5)}]; incr k }
set rc [catch {amp::memory_fit $xs $kicked 0.4 9} f]
check memfit/from [expr {!$rc && [memfit_near $f 0.64 4.9e-3 300 1e-3]}] "a release transient before row 9 reached the fit: $f"
set rc [catch {amp::memory_fit $xs $kicked 0.4 1} f]
check memfit/from_all [expr {!$rc && ![memfit_near $f 0.64 4.9e-3 300 1e-3]}] "the same transient went unseen from row 1: $f"
check memfit/from_bad [expr {[catch {amp::memory_fit $xs $es 0.4 0}] && [catch {amp::memory_fit $xs $es 0.4 x}] &&
    [catch {amp::memory_fit $xs $es 0.4 [llength $xs]}]}] "a first row of 0, x or past the end gave a fit"
set rc [catch {amp::memory_fit $xs $bent} f]
check memfit/window_all [expr {!$rc && ![memfit_near $f 0.64 4.9e-3 300 0.01]}] "the same bend went unseen over all samples: $f"
check memfit/window_bad [expr {[catch {amp::memory_fit $xs $es abc}] && [catch {amp::memory_fit $xs $es 0.01}]}] \
    "a garbled window, or one that holds too few samples, gave a fit"
# the step-direction part: a staircase through the same memory, 40 cycles down then 40 up
set m 0.0; set mdown 0.0
foreach dx [concat [lrepeat 40 -0.032] [lrepeat 40 0.032]] {
    set m [expr {0.64 * $m - 4.9e-3 * $dx}]
    if {$dx < 0} { set mdown $m }
}
set want [expr {($mdown - $m) / 2}]
set got [amp::mem_step_part [dict create pole 0.64 weight 4.9e-3] 0.032]
check memfit/step_part [expr {abs($got / $want - 1) < 1e-6}] "predicted $got V against $want V of a staircase"
check memfit/short [catch {amp::memory_fit [lrange $xs 0 5] [lrange $es 0 5]}] "six samples gave a fit"
check memfit/unequal [catch {amp::memory_fit $xs [lrange $es 1 end]}] "unequal lists gave a fit"
check memfit/garbled [catch {amp::memory_fit [lreplace $xs 3 3 abc] $es}] "a sample 'abc' gave a fit"
check memfit/still [catch {amp::memory_fit [lrepeat 20 0.1] [lrepeat 20 1e-3]}] "x1 that never moves gave a fit"

# ---- leaf benches at tt
foreach b [lsort [glob benches/leaf/tb_*.sp]] {
    set rc [catch {exec tclsh tcl/run_deck.tcl $b tt 2>@1} out]
    check leaf/[file rootname [file tail $b]] [expr {!$rc}] [lindex [split $out \n] end]
}

puts "tests: $failed failed"
exit [expr {$failed ? 1 : 0}]
