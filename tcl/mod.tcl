# mod.tcl -- the whole modulator on transistors, 2.07 kHz at -6 dBFS for 288 cycles, trim code held
# usage: tclsh tcl/mod.tcl CORNER [OUTFILE [CODE]]; a given CODE skips the trim (design work only)

source [file join [file dirname [info script]] trim.tcl]

namespace eval mod {
    variable cycles 288
    variable rst 5                     ;# cycles of RST before the counted cycles
    variable f_in 2070.3125            ;# bin 53 of 65,536 at 2.56 MHz
    variable a_fs 0.5                  ;# -6 dBFS
}

# The input in full scale at cycle n (sampled at the end of PH1D, half a period in).
proc mod::u {n} {
    variable f_in; variable a_fs
    set t [expr {($n + 0.5) * $::chip::T}]
    return [expr {$a_fs * sin(2 * acos(-1) * $f_in * $t)}]
}

# sinc2(32): the triangle of 63 taps, normalised.
proc mod::sinc2 {xs} {
    set w {}
    for {set k 0} {$k < 63} {incr k} { lappend w [expr {(32 - abs($k - 31)) / 1024.0}] }
    set y {}
    set n [llength $xs]
    for {set i 0} {$i < $n} {incr i} {
        set s 0.0
        for {set k 0} {$k < 63 && $k <= $i} {incr k} {
            set s [expr {$s + [lindex $w $k] * [lindex $xs [expr {$i - $k}]]}]
        }
        lappend y $s
    }
    return $y
}

proc mod::track_err {v u} {
    set yv [mod::sinc2 $v]
    set yu [mod::sinc2 $u]
    set d 2
    set s 0.0
    set m 0
    for {set i [expr {62 + $d}]} {$i < [llength $v]} {incr i} {
        set e [expr {[lindex $yv $i] - [lindex $yu [expr {$i - $d}]]}]
        set s [expr {$s + $e * $e}]
        incr m
    }
    return [expr {sqrt($s / $m)}]
}

# The ideal loop of the architecture on the same input.
proc mod::ideal {u} {
    set x1 0.0; set x2 0.0; set v {}
    foreach un $u {
        set vn [expr {$x2 >= 0 ? 1 : -1}]
        set x1n [expr {$x1 + 0.4 * ($un - $vn)}]
        set x2 [expr {$x2 + 0.8 * $x1 - 0.64 * $vn}]
        set x1 $x1n
        lappend v $vn
    }
    return $v
}

# The ends of the two phases in a cycle (s after its start): PH1 ends as CLK falls at T/2, PH2
# as it rises at T; read a few ns before each edge, as amp::residual reads them.
namespace eval mod {
    variable t_ph1 190e-9
    variable t_ph2 382e-9
}

# a finite number (not empty, text, NaN or Inf)
proc mod::finite {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {double($v)}} d]} { return 0 }
    return [expr {$d == $d && abs($d) < 1e300}]
}

# The peak of an integrator's states. samples: {cycle phase volts} triples, phase ph1 or ph2.
# Returns a dict: vpp, max, max_at {phase cycle}, min, min_at. An empty list, a phase other than
# ph1 or ph2 or a value that is not a number fails.
proc mod::state_peak {samples} {
    if {![llength $samples]} { error "mod: no state samples" }
    set hi ""; set lo ""
    foreach s $samples {
        if {[llength $s] != 3} { error "mod: a state sample is not {cycle phase volts}: '$s'" }
        lassign $s n ph v
        if {![string is integer -strict $n]} { error "mod: state sample with cycle '$n'" }
        if {$ph ni {ph1 ph2}} { error "mod: state sample with phase '$ph'" }
        if {![mod::finite $v]} { error "mod: state sample with value '$v'" }
        if {$hi eq "" || $v > $hi} { set hi $v; set hi_at [list $ph $n] }
        if {$lo eq "" || $v < $lo} { set lo $v; set lo_at [list $ph $n] }
    }
    return [dict create vpp [expr {$hi - $lo}] max $hi max_at $hi_at min $lo min_at $lo_at]
}

proc mod::run {c code} {
    variable cycles; variable rst; variable f_in; variable a_fs
    set T $::chip::T
    set body [chip::circuit $code [list sine [expr {$a_fs * $::chip::fs}] $f_in] $rst]
    set t0 [expr {$rst * $T}]
    set tend [expr {($rst + $cycles) * $T}]
    set ctl [list ".control" \
        "save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdda) i(vdda) v(vddd) i(vddd) v(vrps) i(vrps) v(vrns) i(vrns) v(vcms) i(vcms) v(clks) i(vclk)" \
        "tran 5n $tend 0 20n"]
    # BIT of cycle n, read late in PH2 (decided in PH1, held by the SR latch)
    for {set n 0} {$n < $cycles} {incr n} {
        lappend ctl "meas tran b$n find v(bit) at=[expr {$t0 + ($n + 0.9) * $T}]"
    }
    lappend ctl "let x1d = v(xdut.x1p) - v(xdut.x1n)" "let x2d = v(xdut.x2p) - v(xdut.x2n)"
    # the states: each integrator's output at the end of PH1 and of PH2 of every counted cycle
    variable t_ph1; variable t_ph2
    for {set n 0} {$n < $cycles} {incr n} {
        foreach x {x1d x2d} {
            lappend ctl "meas tran ${x}_ph1_$n find $x at=[expr {$t0 + $n * $T + $t_ph1}]" \
                "meas tran ${x}_ph2_$n find $x at=[expr {$t0 + $n * $T + $t_ph2}]"
        }
    }
    foreach x {x1d x2d} {
        lappend ctl "meas tran ${x}_max max $x from=$t0 to=$tend" "meas tran ${x}_min min $x from=$t0 to=$tend"
    }
    lappend ctl [chip::power_meas $t0 $tend] ".endc"
    return [spice::run mod/[dict get $c name] $c "$body\n[join $ctl \n]" {} chip]
}

proc mod::main {argv} {
    variable cycles
    set c [corner::from_signoff]
    if {$c eq ""} {
        if {[llength $argv] < 1} { error "usage: tclsh tcl/mod.tcl CORNER \[OUTFILE\]" }
        set c [corner::resolve [lindex $argv 0]]
    }
    set out [lindex $argv 1]
    if {$out eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set out [file join $::env(SIGNOFF_DIR) bits.txt]
        } else {
            set out [file join $::corner::root build sim bits_[dict get $c name].txt]
        }
    }
    # a third argument holds a given code instead of trimming (design work; not under signoff)
    set tr [trim::code_for $c [lindex $argv 2] mod]
    set code [dict get $tr code]
    set i_trim [expr {[dict exists $tr iana_ua] ? [dict get $tr iana_ua] : ""}]
    puts "trim_code = $code"
    set figs [mod::run $c $code]
    set vdd [dict get $c vdd]
    set v {}; set u {}; set bits {}
    for {set n 0} {$n < $cycles} {incr n} {
        set b [expr {[spice::fig $figs b$n] > [dict get $c vddd] / 2.0 ? 1 : 0}]
        lappend bits $b
        lappend v [expr {2 * $b - 1}]
        lappend u [mod::u $n]
    }
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts $fh "# isldsm bitstream: [dict get $c name], trim code $code, 2070.3 Hz at -6 dBFS, $cycles cycles after RST"
    puts $fh [join $bits \n]
    close $fh
    puts "bitstream: $out"
    set p 0.0
    foreach k {p_vdda_w p_vddd_w p_ref_w p_clk_w} {
        set w [spice::fig $figs $k]
        puts "[string map {_w _uw} $k] = [format %.3f [expr {1e6 * $w}]]"
        set p [expr {$p + $w}]
    }
    puts "ivdda_ua = [format %.3f [expr {-1e6 * [spice::fig $figs ivdda_a]}]]"
    foreach {a x} {amp1 x1 amp2 x2} {
        set pk [expr {[spice::fig $figs ${x}d_max] - [spice::fig $figs ${x}d_min]}]
        puts "${x}_pk_vpp = [format %.4f $pk]"
        puts "${a}_budget_over_${x}_pk = [format %.4f [expr {[dict get $::chip::swing_budget $a] / $pk}]]"
    }
    foreach {a x} {amp1 x1 amp2 x2} {
        set all {}
        foreach ph {ph1 ph2} {
            set one {}
            for {set n 0} {$n < $cycles} {incr n} {
                lappend one [list $n $ph [spice::fig $figs ${x}d_${ph}_$n]]
            }
            puts "${x}_${ph}_pk_vpp = [format %.4f [dict get [mod::state_peak $one] vpp]]"
            lappend all {*}$one
        }
        set sp [mod::state_peak $all]
        puts "${x}_state: max_v = [format %.4f [dict get $sp max]] at [join [dict get $sp max_at] { of cycle }],\
              min_v = [format %.4f [dict get $sp min]] at [join [dict get $sp min_at] { of cycle }]"
        puts "${x}_state_pk_vpp = [format %.4f [dict get $sp vpp]]"
        puts "${a}_budget_over_${x}_state_pk = [format %.4f [expr {[dict get $::chip::swing_budget $a] / [dict get $sp vpp]}]]"
    }
    puts "ideal_track_err_fs = [format %.5f [mod::track_err [mod::ideal $u] $u]]"
    if {$i_trim ne ""} {
        set lo 1e9; set hi 0
        foreach h [trim::held [trim::at_tester $c] $code $i_trim] {
            lassign $h hv ht i ratio
            puts "held at $hv V, $ht C: iana_ua = [format %.4f $i], ratio = [format %.4f $ratio]"
            set lo [expr {min($lo, $ratio)}]; set hi [expr {max($hi, $ratio)}]
        }
        puts "held_ratio_min = [format %.4f $lo]"
        puts "held_ratio_max = [format %.4f $hi]"
    }
    puts "power_uw = [format %.3f [expr {1e6 * $p}]]"
    puts "track_err_fs = [format %.5f [mod::track_err $v $u]]"
    spice::print_cycles
}

if {[info exists argv0] && [file tail $argv0] eq "mod.tcl"} {
    if {[catch {mod::main $argv} err]} { puts stderr "mod: $err"; exit 1 }
}
