#!/usr/bin/env tclsh
# test_run.tcl -- tests of tb/run.tcl's reading of the benches (exit status 1 if any fails)
source [file join [file dirname [info script]] run.tcl]
set failed 0
proc check {name ok why} {
    global failed
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr failed }
}

# counts
check count/read [expr {[logic::count "checks = 12\nfailures = 3\n" failures] == 3}] "failures not read as 3"
foreach {name text} {
    missing  "checks = 12\n"
    twice    "failures = 0\nfailures = 0\n"
    garbled  "failures = 0x\n"
    negative "failures = -1\n"
    empty    ""
} {
    set rc [catch {logic::count $text failures} msg]
    check count/$name $rc "accepted: $msg"
}

# runs
set scratch [file join $logic::build test]
file mkdir $scratch
set broken [file join $scratch broken.sv]
set fh [open $broken w]
puts $fh "module broken; initial begin \$fatal(1, \"stopped\"); end endmodule"
close $fh
exec iverilog -g2012 -o [file join $scratch broken.vvp] $broken
set rc [catch {logic::simulate [file join $scratch broken.vvp]} msg]
check run/fatal [expr {$rc && [string match "*failed*" $msg]}] "a \$fatal run passed: $msg"
set rc [catch {logic::simulate [file join $scratch nothing.vvp]} msg]
check run/missing $rc "a missing program passed: $msg"
set rc [catch {logic::compile tb_nothing} msg]
check compile/missing [expr {$rc && [string match "*compile of tb_nothing failed*" $msg]}] "a missing bench compiled: $msg"

exit [expr {$failed > 0}]
