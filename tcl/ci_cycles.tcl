# ci_cycles.tcl RUNDIR -- the simulated clock cycles of a sign-off run, by bench (the design review,
# R6, and doc/ci_budget.md). Reads what each run of a bench printed (chip_cycles, openloop_cycles)
# in the run folders under RUNDIR/spec/BENCH/; a bench run that printed neither fails.
# Benches that simulate no clock cycle of the modulator (the bias core alone, the control logic in
# Icarus, its OpenROAD flow) are listed in none.
# Each run's minutes are read from its folder: from the oldest to the newest modification time of
# the files in it (the deck is written first, command.log last), so they are wall minutes under
# CI's load; the longest run of each bench is printed, for the bench's minutes = N.
set none {bias_startup logic flow}

if {[llength $argv] != 1} { puts stderr "usage: tclsh tcl/ci_cycles.tcl RUNDIR"; exit 2 }
set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} { puts stderr "ci_cycles: no run folder $spec"; exit 1 }

set failed 0
set total [dict create chip 0 openloop 0]
proc run_minutes {run} {
    set lo {}; set hi {}
    foreach f [glob -nocomplain -type f [file join $run *] [file join $run * *]] {
        set t [file mtime $f]
        if {$lo eq {} || $t < $lo} { set lo $t }
        if {$hi eq {} || $t > $hi} { set hi $t }
    }
    if {$lo eq {}} { return 0.0 }
    return [expr {($hi - $lo) / 60.0}]
}
puts [format "%-14s %6s %10s %14s %12s" bench runs chip openloop longest_min]
foreach dir [lsort [glob -nocomplain -type d [file join $spec *]]] {
    set bench [file tail $dir]
    set runs [glob -nocomplain -type d [file join $dir *]]
    if {![llength $runs]} { continue }
    set sum [dict create chip 0 openloop 0]
    set n 0
    set longest 0.0
    foreach run $runs {
        set m [run_minutes $run]
        if {$m > $longest} { set longest $m }
        set seen 0
        foreach log [glob -nocomplain [file join $run command.log] [file join $run run.log]] {
            set fh [open $log r]
            foreach line [split [read $fh] \n] {
                if {[regexp {^\s*(chip|openloop)_cycles\s*=\s*(\d+)\s*$} $line -> kind c]} {
                    dict incr sum $kind $c
                    set seen 1
                }
            }
            close $fh
        }
        incr n
        if {!$seen && [lsearch -exact $none $bench] < 0} {
            puts stderr "ci_cycles: $run printed no cycle count"
            set failed 1
        }
    }
    puts [format "%-14s %6d %10d %14d %12.1f" $bench $n [dict get $sum chip] [dict get $sum openloop] $longest]
    dict for {k v} $sum { dict incr total $k $v }
}
puts [format "%-14s %6s %10d %14d" total "" [dict get $total chip] [dict get $total openloop]]
exit $failed
