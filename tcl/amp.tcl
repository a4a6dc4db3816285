# amp.tcl -- the amp bench (the architecture, Benches: amp). Usage: tclsh tcl/amp.tcl CORNER [CODE]
# Runs the production trim for the corner's process (unless CODE is given), holds the code, and at
# the corner's supply and temperature measures, on the two integrators with the loop open
# (chip::openloop: bias core, clock generator, DAC and both integrators, BIT from the bench):
#   amp1_gain_db   gain of amp1 at output common mode, from a clocked slow differential staircase
#                  of x1 with the CMFB running: 32 mV steps, down to -0.96 V (a prelude, not used),
#                  up to +0.96 V and down to -0.96 V again; at the end of each PH2 the summing-node
#                  voltage e = sp_p - sp_n and x1 are read. The up and down legs differ by a
#                  step-direction part of e (a lagging level-shift refresh: see the note on the
#                  staircase); their mean at equal x1 is the static curve e(x1), and the gain is
#                  -dx1/de from local straight-line fits (+-50 mV windows).
#   amp1_swing_vpp the range of x1 (differential, peak to peak) over which that gain stays within
#                  6 dB of its value at x1 = 0
#   amp2_gain_db, amp2_swing_vpp  the same for amp2 from a staircase of x2 (amp::staircase2: x1
#                  from an ideal source, one leg up after a prelude)
#   amp1_swing_over_x1_budget, amp2_swing_over_x2_budget  each swing against the peak that the
#                  swing budget allows its integrator (chip::swing_budget; review C2)
#   int1_residual_pct  the residue at the end of PH2 after a 1.5 FS step (u - v = 0.75 V), against
#                  x1 at the end of the following PH1, in % of the step (R1)
#   the four phase margins, from tcl/stab.tcl (stab::margins)
# and prints the operating point beside them (R4): tail drop, source drop, CMFB node, output CM.

source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] stab.tcl]

namespace eval amp {
    variable rst 5
    variable step 0.08     ;# |u - v| in V differential: x1 moves 32 mV a cycle
    variable legs {30 60 60}
    variable legs2 {30 60}
}

proc amp::staircase {c code} {
    variable rst; variable step; variable legs
    set T $::chip::T
    # input and BIT for each leg: down (BIT = 1, u = 0.5 - step), up (BIT = 0, u = -0.5 + step)
    set t [expr {$rst * $T}]
    set bit [list 0 1]
    set inp [list 0 [expr {0.5 - $step}]]
    set dir -1
    set n0 $rst
    foreach n $legs {
        set t [expr {$n0 * $T + 100e-9}]
        set b [expr {$dir < 0 ? 1 : 0}]
        set vd [expr {$dir < 0 ? 0.5 - $step : -0.5 + $step}]
        lappend bit $t $b
        lappend inp $t $vd
        incr n0 $n
        set dir [expr {-$dir}]
    }
    # the PWL lists: hold each level until the next edge (1 ns edges)
    set bpwl {}; set ipwl {}
    foreach {t b} $bit { if {[llength $bpwl]} { lappend bpwl [expr {$t}] [lindex $bpwl end] }; lappend bpwl [expr {$t + 1e-9}] $b }
    foreach {t v} $inp { if {[llength $ipwl]} { lappend ipwl [expr {$t}] [lindex $ipwl end] }; lappend ipwl [expr {$t + 1e-9}] $v }
    set body [chip::openloop $code [concat pwl $ipwl] $bpwl $rst]
    set total [expr {$rst + [tcl::mathop::+ {*}$legs]}]
    set ctl [list ".control" "save v(x1p) v(x1n) v(xi1.sp_p) v(xi1.sp_n) v(xi1.xa.vt) v(xi1.xa.vs) v(xi1.xa.vcmfb) v(vdda)" \
        "tran 5n [expr {$total * $T}] 0 10n" \
        "let xd = v(x1p) - v(x1n)" "let ed = v(xi1.sp_p) - v(xi1.sp_n)" "let xc = (v(x1p) + v(x1n))/2" \
        "let vsd = v(vdda) - v(xi1.xa.vs)"]
    for {set n $rst} {$n < $total} {incr n} {
        set tm [expr {$n * $T + 382e-9}]
        lappend ctl "meas tran x$n find xd at=$tm" "meas tran e$n find ed at=$tm"
    }
    set tm [expr {($rst + 1) * $T + 382e-9}]
    lappend ctl "meas tran op_tail_v find v(xi1.xa.vt) at=$tm" "meas tran op_source_v find vsd at=$tm" \
        "meas tran op_vcmfb_v find v(xi1.xa.vcmfb) at=$tm" "meas tran op_outcm_v find xc at=$tm" ".endc"
    set figs [spice::run amp_stair/[dict get $c name] $c "$body\n[join $ctl \n]" {} clocked]
    set legs_xe {}
    set n $rst
    foreach len $legs {
        set pts {}
        for {set k 0} {$k < $len} {incr k} {
            lappend pts [list [spice::fig $figs x$n] [spice::fig $figs e$n]]
            incr n
        }
        lappend legs_xe $pts
    }
    return [list $figs $legs_xe]
}

# amp2's staircase (Swing, the architecture): x2 moves about 32 mV a cycle while x1 comes from an
# ideal source about VCM (chip::openloop with first = ideal) and BIT is held at 1, so that x2 moves
# by 0.8 x1 - 0.32 V a cycle: x1 = 0.36 V down, 0.44 V up. A prelude down to about -0.96 V (not
# used), then one leg up to about +0.96 V: amp2's step-direction part of e2 is 0.27-0.32 mV
# (notes, amp2's swing), a near-constant offset that the gain fit's slope does not see, so the
# down leg that amp1's curve averages is left out (95 openloop cycles against 155). x1 changes
# 250 ns into a cycle (in PH2, while int2's Cs2x is off x1); e2 = sp_p - sp_n of int2 and x2 are
# read at the end of each PH2.
proc amp::staircase2 {c code} {
    variable rst; variable legs2
    set T $::chip::T
    set x1 {}
    set dir -1
    set n0 $rst
    lappend x1 0 0.36
    foreach n $legs2 {
        set t [expr {$n0 * $T + 250e-9}]
        set v [expr {$dir < 0 ? 0.36 : 0.44}]
        lappend x1 $t [lindex $x1 end] [expr {$t + 1e-9}] $v
        incr n0 $n
        set dir [expr {-$dir}]
    }
    set body [chip::openloop $code [concat pwl $x1] 1 $rst ideal]
    set total [expr {$rst + [tcl::mathop::+ {*}$legs2]}]
    set ctl [list ".control" "save v(x2p) v(x2n) v(xi2.sp_p) v(xi2.sp_n)" \
        "tran 5n [expr {$total * $T}] 0 10n" \
        "let xd = v(x2p) - v(x2n)" "let ed = v(xi2.sp_p) - v(xi2.sp_n)" "let xc = (v(x2p) + v(x2n))/2"]
    for {set n $rst} {$n < $total} {incr n} {
        set tm [expr {$n * $T + 382e-9}]
        lappend ctl "meas tran x$n find xd at=$tm" "meas tran e$n find ed at=$tm"
    }
    lappend ctl "meas tran op_outcm2_v find xc at=[expr {($rst + 1) * $T + 382e-9}]" ".endc"
    set figs [spice::run amp2_stair/[dict get $c name] $c "$body\n[join $ctl \n]" {} clocked]
    set legs_xe {}
    set n $rst
    foreach len $legs2 {
        set pts {}
        for {set k 0} {$k < $len} {incr k} {
            lappend pts [list [spice::fig $figs x$n] [spice::fig $figs e$n]]
            incr n
        }
        lappend legs_xe $pts
    }
    return [list $figs $legs_xe]
}

# e at x on a leg (linear interpolation), or "" outside the leg's range
proc amp::interp {pts x} {
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] x0 e0
        lassign [lindex $pts $i] x1 e1
        if {($x - $x0) * ($x - $x1) <= 0 && $x1 != $x0} {
            return [expr {$e0 + ($e1 - $e0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return ""
}

# Static curve on a grid: the mean of a down leg and an up leg where both exist.
proc amp::static_curve {legs_xe} {
    lassign $legs_xe prelude up down
    set curve {}
    for {set i -96} {$i <= 96} {incr i} {
        set x [expr {$i * 0.01}]
        set eu [amp::interp $up $x]
        set ed [amp::interp $down $x]
        if {$eu ne "" && $ed ne ""} {
            lappend curve [list $x [expr {($eu + $ed) / 2.0}] [expr {($ed - $eu) / 2.0}]]
        }
    }
    return $curve
}

# The curve of one leg on the same grid (amp2: the up leg after the prelude).
proc amp::leg_curve {pts} {
    set curve {}
    for {set i -96} {$i <= 96} {incr i} {
        set x [expr {$i * 0.01}]
        set e [amp::interp $pts $x]
        if {$e ne ""} { lappend curve [list $x $e 0.0] }
    }
    return $curve
}

# Gain -dx/de by a straight-line fit over |x - x0| <= 0.05.
proc amp::gain_at {curve x0} {
    set sx 0; set se 0; set sxx 0; set sxe 0; set see 0; set m 0
    foreach p $curve {
        lassign $p x e
        if {abs($x - $x0) <= 0.0501} {
            set sx [expr {$sx + $x}]; set se [expr {$se + $e}]
            set see [expr {$see + $e * $e}]; set sxe [expr {$sxe + $x * $e}]
            incr m
        }
    }
    if {$m < 5} { return "" }
    set den [expr {$m * $see - $se * $se}]
    if {$den == 0} { return "" }
    return [expr {-($m * $sxe - $sx * $se) / $den}]
}

proc amp::gain_and_swing {curve} {
    set a0 [amp::gain_at $curve 0.0]
    if {$a0 eq "" || $a0 <= 0} { error "amp: no gain at zero output from the staircase" }
    set hi ""; set lo ""
    for {set i 0} {$i <= 96} {incr i} {
        set g [amp::gain_at $curve [expr {$i * 0.01}]]
        if {$g eq "" || $g < $a0 / 2.0} { break }
        set hi [expr {$i * 0.01}]
    }
    for {set i 0} {$i >= -96} {incr i -1} {
        set g [amp::gain_at $curve [expr {$i * 0.01}]]
        if {$g eq "" || $g < $a0 / 2.0} { break }
        set lo [expr {$i * 0.01}]
    }
    return [list $a0 [expr {$hi - $lo}] $lo $hi]
}

# R1: one 1.5 FS step from x1 = 0 (u = +0.25 V, BIT = 0: u - v = 0.75 V), then hold.
proc amp::residual {c code} {
    variable rst
    set T $::chip::T
    set body [chip::openloop $code {dc 0.25} 0 $rst]
    set ctl [list ".control" "save v(x1p) v(x1n)" "tran 5n [expr {($rst + 2) * $T}] 0 10n" "let xd = v(x1p) - v(x1n)" \
        "meas tran xa find xd at=[expr {$rst * $T + 150e-9}]" \
        "meas tran xb find xd at=[expr {$rst * $T + 384e-9}]" \
        "meas tran xc find xd at=[expr {($rst + 1) * $T + 190e-9}]" ".endc"]
    set figs [spice::run amp_step/[dict get $c name] $c "$body\n[join $ctl \n]"]
    set xa [spice::fig $figs xa]; set xb [spice::fig $figs xb]; set xc [spice::fig $figs xc]
    set stepv [expr {$xc - $xa}]
    return [list [expr {100.0 * abs($xc - $xb) / abs($stepv)}] $stepv]
}

proc amp::main {argv} {
    set c [corner::from_signoff]
    if {$c eq ""} {
        if {[llength $argv] < 1} { error "usage: tclsh tcl/amp.tcl CORNER \[CODE\]" }
        set c [corner::resolve [lindex $argv 0]]
    }
    set code [dict get [trim::code_for $c [lindex $argv 1] amp] code]
    puts "trim_code = $code"
    lassign [amp::staircase $c $code] figs legs_xe
    foreach k {op_tail_v op_source_v op_vcmfb_v op_outcm_v} { puts "$k = [format %.4f [spice::fig $figs $k]]" }
    set curve [amp::static_curve $legs_xe]
    lassign [amp::gain_and_swing $curve] a0 sw lo hi
    foreach p $curve { lassign $p x e h; if {abs($x) < 0.005} { puts "e_step_part_mv = [format %.3f [expr {1e3 * $h}]]" } }
    puts "swing_lo_v = [format %.3f $lo]"
    puts "swing_hi_v = [format %.3f $hi]"
    lassign [amp::residual $c $code] res stepv
    puts "int1_step_v = [format %.4f $stepv]"
    puts "int1_residual_pct = [format %.4f $res]"
    set m [stab::margins $c $code]
    dict for {k v} $m { puts "$k = $v" }
    lassign [amp::staircase2 $c $code] figs2 legs2_xe
    puts "op_outcm2_v = [format %.4f [spice::fig $figs2 op_outcm2_v]]"
    lassign [amp::gain_and_swing [amp::leg_curve [lindex $legs2_xe 1]]] a2 sw2 lo2 hi2
    puts "swing2_lo_v = [format %.3f $lo2]"
    puts "swing2_hi_v = [format %.3f $hi2]"
    puts "amp2_gain_db = [format %.3f [expr {20 * log10($a2)}]]"
    puts "amp2_swing_vpp = [format %.4f $sw2]"
    puts "amp2_swing_over_x2_budget = [format %.4f [expr {$sw2 / [dict get $::chip::swing_budget x2]}]]"
    puts "amp1_swing_over_x1_budget = [format %.4f [expr {$sw / [dict get $::chip::swing_budget x1]}]]"
    puts "amp1_swing_vpp = [format %.4f $sw]"
    puts "amp1_gain_db = [format %.3f [expr {20 * log10($a0)}]]"
    spice::print_cycles
}

if {[info exists argv0] && [file tail $argv0] eq "amp.tcl"} {
    if {[catch {amp::main $argv} err]} { puts stderr "amp: $err"; exit 1 }
}
