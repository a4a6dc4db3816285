# amp.tcl -- the amp bench: both amplifiers' gain and swing, int1's residue and memory, the loop margins
# usage: tclsh tcl/amp.tcl CORNER [CODE]; no bench trusts a DC operating point (the floating nodes of
# the switched-capacitor loops), so every figure comes from a clocked transient or a tied .ac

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

# E2 and E3: 1.5 FS steps of x1 in one open-loop transient, with the residual's options and
# readings. First the step of amp::residual, from x1 = 0 right after RST (it also carries RST's
# release, so it stays in the worst but out of the table and the fit), then six steps from rest:
# from 0 up and down, from -0.25 V down and up, from +0.25 V up and down. Each start is reached by
# one move and held for hold cycles (u = v), so that the memory of the move (pole about 0.64 a
# cycle) is down to about 7 % when the step comes. Each cycle's u - v (V differential; x1 moves 0.4
# of it) comes in with BIT at 100 ns into the cycle (PH1) and is integrated in its PH2.
namespace eval amp {
    variable hold 6
    variable step15 0.75    ;# u - v of a 1.5 FS step
    variable fit_window 0.4 ;# the memory fit's rows: |x1| <= 0.4 V (the steps' ends at +-0.54 V left out)
}

# The cycles of the residue run after RST: {d label} each, d = u - v, label rst for the step right
# after RST, 1 for a step from rest, 0 for a move or a hold.
proc amp::residue_plan {} {
    variable hold; variable step15
    set s $step15
    set h [lrepeat $hold {0 0}]
    set plan [list [list $s rst] [list -$s 0]]              ;# 0 up after RST; back to 0
    lappend plan {*}$h [list $s 1] [list -$s 0]             ;# 0 up; back to 0
    lappend plan {*}$h [list -$s 1] {0.125 0}               ;# 0 down; to -0.25
    lappend plan {*}$h [list -$s 1] [list $s 0]             ;# -0.25 down; back to -0.25
    lappend plan {*}$h [list $s 1] {0.5 0}                  ;# -0.25 up; to +0.25
    lappend plan {*}$h [list $s 1] [list -$s 0]             ;# +0.25 up; back to +0.25
    lappend plan {*}$h [list -$s 1] {0 0}                   ;# +0.25 down; its next PH1
    return $plan
}

# u (V differential) and BIT for a cycle's u - v = d, with BIT kept from the cycle before when d = 0
proc amp::input_for {d bprev} {
    if {abs($d) > 1.0} { error "amp: u - v = $d V is beyond what u (+-0.5 V) and BIT reach" }
    if {$d > 0} { return [list [expr {$d - 0.5}] 0] }
    if {$d < 0} { return [list [expr {$d + 0.5}] 1] }
    return [list [expr {$bprev ? 0.5 : -0.5}] $bprev]
}

# a PWL list (time level ...) holding each level of {t level ...} until the next, with 1 ns edges
proc amp::pwl {pairs} {
    set out {}
    foreach {t v} $pairs {
        if {[llength $out]} { lappend out $t [lindex $out end] }
        lappend out [expr {$t + 1e-9}] $v
    }
    return $out
}

proc amp::residues {c code} {
    variable rst
    set T $::chip::T
    set plan [amp::residue_plan]
    set ipairs {}; set bpairs {}
    set b 0
    set n $rst
    set meas {}
    foreach p $plan {
        lassign $p d m
        lassign [amp::input_for $d $b] u b
        set t [expr {$n == $rst ? 0.0 : $n * $T + 100e-9}]
        lappend ipairs $t $u
        lappend bpairs $t $b
        if {$m ne "0"} { lappend meas $n $m }
        incr n
    }
    set total $n
    set body [chip::openloop $code [concat pwl [amp::pwl $ipairs]] [amp::pwl $bpairs] $rst]
    set ctl [list ".control" "save v(x1p) v(x1n) v(xi1.sp_p) v(xi1.sp_n)" "tran 5n [expr {$total * $T}] 0 10n" \
        "let xd = v(x1p) - v(x1n)" "let ed = v(xi1.sp_p) - v(xi1.sp_n)"]
    # the residual's readings of each measured step (xa, xb, xc) and of the cycle before it (hold)
    foreach {k -} $meas {
        set k0 [expr {$k - 1}]
        lappend ctl "meas tran xa$k find xd at=[expr {$k * $T + 150e-9}]" \
            "meas tran xb$k find xd at=[expr {$k * $T + 384e-9}]" \
            "meas tran xc$k find xd at=[expr {($k + 1) * $T + 190e-9}]" \
            "meas tran xb$k0 find xd at=[expr {$k0 * $T + 384e-9}]" \
            "meas tran xh$k0 find xd at=[expr {$k * $T + 190e-9}]"
    }
    # x1 and e at the end of each PH2, from the last cycle of RST on (the memory fit)
    for {set n [expr {$rst - 1}]} {$n < $total} {incr n} {
        lappend ctl "meas tran fx$n find xd at=[expr {$n * $T + 382e-9}]" "meas tran fe$n find ed at=[expr {$n * $T + 382e-9}]"
    }
    lappend ctl ".endc"
    set figs [spice::run amp_steps/[dict get $c name] $c "$body\n[join $ctl \n]"]
    set rows {}
    foreach {k label} $meas {
        set k0 [expr {$k - 1}]
        set xa [spice::fig $figs xa$k]; set xb [spice::fig $figs xb$k]; set xc [spice::fig $figs xc$k]
        set stepv [expr {$xc - $xa}]
        if {abs($stepv) < 0.1} { error "amp: the step in cycle $k moved x1 by only $stepv V" }
        set drift [expr {[spice::fig $figs xh$k0] - [spice::fig $figs xb$k0]}]
        lappend rows [dict create start_v $xa step_v $stepv \
            residue_pct [expr {100.0 * abs($xc - $xb) / abs($stepv)}] residue_mv [expr {1e3 * ($xc - $xb)}] \
            hold_drift_pct [expr {100.0 * abs($drift) / abs($stepv)}] after_rst [expr {$label eq "rst"}]]
    }
    set xs {}; set es {}
    for {set n [expr {$rst - 1}]} {$n < $total} {incr n} {
        lappend xs [spice::fig $figs fx$n]
        lappend es [spice::fig $figs fe$n]
    }
    # the fit's rows start at the first step from rest (the RST step, its move back and a hold before)
    return [list $rows $xs $es [expr {[lindex $meas 2] - $rst + 1}]]
}

# The row of the largest residue_pct among rows (dicts of amp::residues). No row, or a row without
# a finite, non-negative residue_pct, fails.
proc amp::worst_residue {rows} {
    if {![llength $rows]} { error "amp: no residue rows" }
    set worst ""
    foreach r $rows {
        if {[catch {dict get $r residue_pct} v]} { error "amp: a residue row without residue_pct: '$r'" }
        if {![amp::finite $v] || $v < 0} { error "amp: a residue row with residue_pct '$v'" }
        if {$worst eq "" || $v > [dict get $worst residue_pct]} { set worst $r }
    }
    return $worst
}

proc amp::finite {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[catch {expr {double($v)}} d]} { return 0 }
    return [expr {$d == $d && abs($d) < 1e300}]
}

# E3: the fit of e = e0 - x1/A + m, m[n] = p m[n-1] - w dx1[n], to x1 and e sampled once a cycle
# (lists of equal length; the first sample starts the differences, with m = 0 there). m runs over
# every sample; the fit's rows are the samples from index from on with |x1| <= xmax (all if xmax
# is ""), so that the static curve's bend near the swing's ends (the gain table's part) and what
# RST's release leaves stay out of it.
# For each pole p the rest is linear least squares in e0, 1/A and w; p is searched on a 0.01 grid
# in [0, 0.98] and refined by golden section. Returns a dict: pole, weight (V per V), gain (A),
# offset (V), rms (V, over the rows), rows. Fewer than 8 rows, unequal lengths, a sample that is
# not a number, no step or no spread of x1, or a fit whose gain is not positive or whose pole sits
# at the top of the range, fails.
proc amp::memory_fit {xs es {xmax ""} {from 1}} {
    set n [llength $xs]
    if {$n != [llength $es]} { error "amp: memory fit: [llength $xs] samples of x1 against [llength $es] of e" }
    if {$n < 8} { error "amp: memory fit: $n samples, at least 8 needed" }
    foreach v [concat $xs $es] {
        if {![amp::finite $v]} { error "amp: memory fit: sample '$v' is not a number" }
    }
    if {$xmax ne "" && (![amp::finite $xmax] || $xmax <= 0)} { error "amp: memory fit: window '$xmax'" }
    if {![string is integer -strict $from] || $from < 1 || $from >= $n} { error "amp: memory fit: first row '$from'" }
    set rows 0
    foreach x [lrange $xs $from end] { if {$xmax eq "" || abs($x) <= $xmax} { incr rows } }
    if {$rows < 8} { error "amp: memory fit: $rows samples within the window, at least 8 needed" }
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    if {$hi - $lo < 1e-3} { error "amp: memory fit: x1 does not move" }
    set best ""
    for {set i 0} {$i <= 98} {incr i} {
        set f [amp::memory_lsq $xs $es [expr {$i / 100.0}] $xmax $from]
        if {$best eq "" || [dict get $f rss] < [dict get $best rss]} { set best $f }
    }
    # golden section within one grid step of the best
    set p0 [dict get $best pole]
    set a [expr {max(0.0, $p0 - 0.01)}]; set b [expr {min(0.98, $p0 + 0.01)}]
    set g [expr {(sqrt(5) - 1) / 2}]
    set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
    set fc [amp::memory_lsq $xs $es $c $xmax $from]; set fd [amp::memory_lsq $xs $es $d $xmax $from]
    for {set k 0} {$k < 40} {incr k} {
        if {[dict get $fc rss] < [dict get $fd rss]} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g * ($b - $a)}]; set fc [amp::memory_lsq $xs $es $c $xmax $from]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g * ($b - $a)}]; set fd [amp::memory_lsq $xs $es $d $xmax $from]
        }
    }
    foreach f [list $fc $fd] { if {[dict get $f rss] < [dict get $best rss]} { set best $f } }
    if {[dict get $best pole] >= 0.98 - 1e-9} { error "amp: memory fit: the pole runs to the top of its range ([dict get $best pole])" }
    set slope [dict get $best slope]
    if {$slope >= 0} { error "amp: memory fit: e does not fall as x1 rises (slope $slope), no positive gain" }
    return [dict create pole [dict get $best pole] weight [dict get $best weight] gain [expr {-1.0 / $slope}] \
        offset [dict get $best offset] rms [expr {sqrt([dict get $best rss] / $rows)}] rows $rows]
}

# The step-direction part of a staircase of x1 steps of dx a cycle (half the difference of e between
# a down leg and an up leg) that a memory fit predicts: m's steady value w dx / (1 - p).
proc amp::mem_step_part {fit dx} {
    return [expr {[dict get $fit weight] * $dx / (1 - [dict get $fit pole])}]
}

# Least squares of e = e0 + s x1 + w g at pole p, g[k] = p g[k-1] - dx1[k] (from the second sample),
# over the samples from index from on with |x1| <= xmax.
proc amp::memory_lsq {xs es p {xmax ""} {from 1}} {
    set g 0.0
    # normal equations of the columns 1, x1, g
    foreach v {s11 s1x s1g sxx sxg sgg s1e sxe sge} { set $v 0.0 }
    set xprev [lindex $xs 0]
    set k 0
    foreach x [lrange $xs 1 end] e [lrange $es 1 end] {
        set g [expr {$p * $g - ($x - $xprev)}]
        set xprev $x
        if {[incr k] < $from || ($xmax ne "" && abs($x) > $xmax)} { continue }
        set s11 [expr {$s11 + 1}]; set s1x [expr {$s1x + $x}]; set s1g [expr {$s1g + $g}]
        set sxx [expr {$sxx + $x * $x}]; set sxg [expr {$sxg + $x * $g}]; set sgg [expr {$sgg + $g * $g}]
        set s1e [expr {$s1e + $e}]; set sxe [expr {$sxe + $x * $e}]; set sge [expr {$sge + $g * $e}]
    }
    set sol [amp::solve3 [list [list $s11 $s1x $s1g] [list $s1x $sxx $sxg] [list $s1g $sxg $sgg]] [list $s1e $sxe $sge]]
    lassign $sol e0 s w
    # the residual sum of squares, from the samples
    set rss 0.0
    set g 0.0
    set xprev [lindex $xs 0]
    set k 0
    foreach x [lrange $xs 1 end] e [lrange $es 1 end] {
        set g [expr {$p * $g - ($x - $xprev)}]
        set xprev $x
        if {[incr k] < $from || ($xmax ne "" && abs($x) > $xmax)} { continue }
        set r [expr {$e - $e0 - $s * $x - $w * $g}]
        set rss [expr {$rss + $r * $r}]
    }
    return [dict create pole $p offset $e0 slope $s weight $w rss $rss]
}

# 3 x 3 linear system by Gaussian elimination with partial pivoting; a singular one fails.
proc amp::solve3 {a b} {
    set scale 0.0
    foreach row $a { foreach v $row { set scale [expr {max($scale, abs($v))}] } }
    for {set i 0} {$i < 3} {incr i} { lset a $i [concat [lindex $a $i] [lindex $b $i]] }
    for {set c 0} {$c < 3} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $piv $c])} { set piv $r }
        }
        if {abs([lindex $a $piv $c]) <= 1e-12 * $scale} { error "amp: memory fit: singular (no step, or x1 and its memory not apart)" }
        set tmp [lindex $a $c]; lset a $c [lindex $a $piv]; lset a $piv $tmp
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} { continue }
            set f [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
            for {set k $c} {$k < 4} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $f * [lindex $a $c $k]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < 3} {incr i} { lappend x [expr {[lindex $a $i 3] / [lindex $a $i $i]}] }
    return $x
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
    lassign [amp::residues $c $code] rows xs es from
    # int1_residual_pct stays the step from 0 right after RST (the row as it has run); the worst of
    # the seven steps is printed beside it, without a row until the tails' trim repair lands
    foreach r $rows {
        if {[dict get $r after_rst]} {
            puts "int1_residual_pct = [format %.4f [dict get $r residue_pct]]"
            continue
        }
        puts "residue: start_v = [format %.4f [dict get $r start_v]] step_v = [format %.4f [dict get $r step_v]]\
              residue_pct = [format %.4f [dict get $r residue_pct]] residue_mv = [format %.4f [dict get $r residue_mv]]\
              hold_drift_pct = [format %.4f [dict get $r hold_drift_pct]]"
    }
    set w [amp::worst_residue $rows]
    puts "int1_start_v = [format %.4f [dict get $w start_v]]"
    puts "int1_step_v = [format %.4f [dict get $w step_v]]"
    puts "int1_residual_worst_pct = [format %.4f [dict get $w residue_pct]]"
    set f [amp::memory_fit $xs $es $amp::fit_window $from]
    puts "amp1_mem_pole = [format %.4f [dict get $f pole]]"
    puts "amp1_mem_weight_mv_per_v = [format %.4f [expr {1e3 * [dict get $f weight]}]]"
    puts "amp1_fit_gain_db = [format %.3f [expr {20 * log10([dict get $f gain])}]]"
    puts "amp1_fit_offset_mv = [format %.4f [expr {1e3 * [dict get $f offset]}]]"
    puts "amp1_fit_rms_uv = [format %.2f [expr {1e6 * [dict get $f rms]}]]"
    puts "amp1_fit_rows = [dict get $f rows]"
    puts "amp1_mem_step_part_mv = [format %.3f [expr {1e3 * [amp::mem_step_part $f [expr {0.4 * $amp::step}]]}]]"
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
