#!/usr/bin/env tclsh
# tests/run.tcl -- the project's own tests (make test). Each test prints PASS or FAIL with its
# reason; the run exits 1 if any fails. A test that cannot run fails.
#   netlists  every leaf netlist exists, every MOS has junction areas and perimeters, and no ideal
#             source, switch or controlled source sits inside a leaf
#   corners   corner names and process names resolve; a wrong name (nokit) stops with a clear error
#   filters   the sinc2(32) filter and the ideal loop give the tracking error the bench relies on
#   runner    a failed measure and a missing figure fail a run
#   leaf      every leaf bench runs at tt without an error or a failed measure
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/mod.tcl
set failed 0
proc check {name ok why} {
    global failed
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr failed }
}

# ---- netlists
set cells {isldsm_amp1 isldsm_amp2 isldsm_bias isldsm_tg isldsm_preamp isldsm_sal isldsm_srlatch isldsm_clkgen isldsm_dac}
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

# ---- leaf benches at tt
foreach b [lsort [glob benches/leaf/tb_*.sp]] {
    set rc [catch {exec tclsh tcl/run_deck.tcl $b tt 2>@1} out]
    check leaf/[file rootname [file tail $b]] [expr {!$rc}] [lindex [split $out \n] end]
}

puts "tests: $failed failed"
exit [expr {$failed ? 1 : 0}]
