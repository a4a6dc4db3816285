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
#   tails     the amplifiers' tail devices that the trim reads, from a netlist
#   retry     a whole-chip run that ngspice stops runs again as the next attempt; stops in every
#             attempt, or another error, fail
#   leaf      every leaf bench runs at tt without an error or a failed measure
#   decks     the whole-chip and open-loop bench circuits build (both first stages of openloop),
#             and an unknown first stage stops with an error
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/mod.tcl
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

# ---- the tail devices that the trim reads: every NMOS between vt and VSS of the amplifier's
# subcircuit, in either orientation (an extraction writes both), shorted dummies and other nets left
set nl ".subckt isldsm_amp9 a b\nXMT0 vt vbn VSS VSS sg13_lv_nmos w=2u l=2u\n.ends\n"
append nl ".SUBCKT isldsm_amp1 INP VSS\nX0 vt vbn VSS VSS sg13_lv_nmos ad=1p\nX1 VSS g4 vt VSS\n+ sg13_lv_nmos w=2u l=2u\n"
append nl "X2 VSS VSS VSS VSS sg13_lv_nmos w=2u\nX3 vt g0 VSS VDDA sg13_lv_pmos w=2u\nX4 dnn INP vt VSS sg13_lv_nmos w=2u\nX5 vt vcm cap_cmim l=1u w=1u\n.ENDS\n"
set rc [catch {trim::tail_devices $nl isldsm_amp1} devs]
check tails/devices [expr {!$rc && $devs eq {{x0 1} {x1 -1}}}] "got: $devs"
set e [trim::tail_expr xdut.xi1.xa {{x1 -1} {x0 1}}]
check tails/expr [expr {$e eq {abs(@n.xdut.xi1.xa.x1.nsg13_lv_nmos[ids]) + abs(@n.xdut.xi1.xa.x0.nsg13_lv_nmos[ids])}}] "got: $e"
set rc [catch {trim::tail_devices $nl isldsm_amp2} msg]
check tails/no_cell [expr {$rc && [string match "*0 subcircuits isldsm_amp2*" $msg]}] "a missing amplifier gave: $msg"
set rc [catch {trim::tail_devices ".subckt isldsm_amp1 a\nX1 vt g VSS VSS sg13_lv_pmos\n.ends" isldsm_amp1} msg]
check tails/none [expr {$rc && [string match "*no tail device*" $msg]}] "an amplifier without tail devices gave: $msg"
set rc [catch {trim::tail_devices "$nl$nl" isldsm_amp1} msg]
check tails/twice [expr {$rc && [string match "*2 subcircuits*" $msg]}] "an amplifier defined twice gave: $msg"
if {[file exists build/netlist/isldsm_amp1.spice]} {
    set d [trim::tail_devices [spice::slurp build/netlist/isldsm_amp1.spice] isldsm_amp1]
    check tails/amp1 [expr {[lsort [lmap x $d {lindex $x 0}]] eq {xmt0 xmt1 xmt2 xmt3 xmt4 xmt5}}] "got: $d"
}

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

# ---- leaf benches at tt
foreach b [lsort [glob benches/leaf/tb_*.sp]] {
    set rc [catch {exec tclsh tcl/run_deck.tcl $b tt 2>@1} out]
    check leaf/[file rootname [file tail $b]] [expr {!$rc}] [lindex [split $out \n] end]
}

puts "tests: $failed failed"
exit [expr {$failed ? 1 : 0}]
