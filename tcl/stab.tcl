# stab.tcl -- the stability bench of isldsm: the phase margins of both integrators in their
# integrating phase (PH2), differential and common mode, each checked against the step response in
# PH2 and printed beside its operating point (the architecture, Operating points; the design
# review, R4). Usage: tclsh tcl/stab.tcl CORNER [CODE]   (code from the trim unless given)
#
#   stab::settle C CODE    transient of the two integrators with the loop open (chip::openloop),
#                          INP = INN = VCM, BIT from the bench in the pattern 1 0 0 1 (repeated), RST
#                          released after 4 cycles, 32 cycles in all. Reads the settled voltage of
#                          every node that floats in PH2 at the end of PH2 of the last cycle, where
#                          the pattern brings x1 and x2 back to zero, and samples x1 and x2 through
#                          PH2 for the step-response check. Alternate BIT would walk x2 by 0.32 FS
#                          every two cycles into its rail; 1 0 0 1 keeps x1 within +-0.4 FS and x2
#                          within +-0.64 FS and still steps both in every PH2.
#   stab::loops C CODE OP  the loop gains, from one .ac deck of both integrators frozen in PH2:
#                          clocks as DC levels (PH2, PH2D, EA high; PH1, PH1D, EB, RST low), each
#                          floating node, and each output, tied to its settled voltage through
#                          1 TOhm in .ac and 1 kOhm for the operating point (bench instrumentation;
#                          notes, stab-tie-leakage). Each loop is measured by double injection (Middlebrook):
#                          a voltage source in series and a current source into the same point, one
#                          at a time, T = (Tv Ti - 1) / (Tv + Ti + 2), which needs no replica load.
#                          Differential loops are broken between each summing node and the amplifier's
#                          input pin (antisymmetric injection, P and N), common-mode loops between the
#                          CMFB node and the gate of the source PMOS, in copies of the integrator and
#                          amplifier subcircuits that this bench writes into its own deck.
#   stab::margins C CODE   both; a dict of the figures below.
#
# Figures (schematic, or the extracted layout where signoff's netlist has it):
#   ampK_dm_pm_deg, ampK_cm_pm_deg       phase margin, 180 + phase of T at |T| = 1
#   ampK_dm_ugf_mhz, ampK_cm_ugf_mhz     unity-gain frequency of T
#   ampK_dm_t0_db, ampK_cm_t0_db         |T| at 1 kHz
#   ampK_dm_os_pct, ampK_dm_ring_pct     step response of xK in PH2: overshoot beyond the value at the
#                                        end of PH2, and the undershoot after that peak, % of the step
#   ampK_cm_os_pct, ampK_cm_ring_pct     the same for the output common mode after a common-mode
#                                        kick in PH2 (its opposite-sign excursion, % of the kick)
#   ampK_dm_step_pm_deg, ampK_cm_step_pm_deg  the phase margin of a second-order loop with that
#                                        overshoot (no overshoot: the bound 76.3 deg, ampK_*_step_bound = 1)
#   ampK_dm_agree, ampK_cm_agree         1 if the .ac margin and the step agree (within 10 deg, or
#                                        at least 66 deg where the step shows no overshoot)
#   ampK_op_tail_v, ampK_op_source_v, ampK_op_vcmfb_v, ampK_op_outcm_v   operating point at the end
#                                        of PH2 (tail drop, source drop, CMFB node, output CM)
#   ampK_op_tie_na                       largest DC current in the ties of the outputs in the .ac deck:
#                                        what the transient still carried at the end of PH2
#   stab_settle_mv                       largest change of a tied node over the last 4 cycles

if {![namespace exists ::trim]} {
    source [file join [file dirname [info script]] trim.tcl]
}

namespace eval stab {
    variable rst 4                 ;# cycles of RST
    variable ncyc 32               ;# cycles in all
    variable pattern {1 0 0 1}     ;# BIT, repeated from the release of RST
    variable kick1 17              ;# cycle of the input common-mode kick (first integrator)
    variable kick2 18              ;# cycle of the VCM kick (second integrator)
    variable kick_v 0.05           ;# size of both kicks, V; undone 4 cycles later
    variable dt 2e-9               ;# sampling step of the PH2 windows
    variable rtie 1e12             ;# instrumentation ties of the floating nodes (small signal)
    variable rtie_dc 1e3           ;# the same ties for the operating point
    variable fstart 1e3
    variable fstop 10e9
    variable ppd 20                ;# .ac points a decade
    # nodes that float in PH2, per integrator: {transient name, port of the bench's copy}
    variable float1 {{xi1.sp_p sp_p} {xi1.sp_n sp_n} {xi1.xa.gpp a_gpp} {xi1.xa.gpn a_gpn} {xi1.xa.vcmfb a_cmr}}
    variable float2 {{xi2.sp_p sp_p} {xi2.sp_n sp_n} {xi2.xa.gpp a_gpp} {xi2.xa.gpn a_gpn} {xi2.xa.vcmfb a_cmr}
                     {xi2.bx_p bx_p} {xi2.bx_n bx_n}}
}

# ---------------------------------------------------------------------------------------------
# Netlist text: the subcircuit NAME from a file, continuation lines joined, as a list of lines.
proc stab::subckt_lines {file name} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set lines {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}; set in 0
    foreach l $lines {
        set t [string trim $l]
        if {!$in && [regexp -nocase "^\\.subckt\\s+$name\\s" "$t "]} { set in 1 }
        if {$in} {
            if {$t ne "" && [string index $t 0] ne "*"} { lappend out $t }
            if {[regexp -nocase {^\.ends} $t]} { return $out }
        }
    }
    error "stab: no subcircuit $name in $file"
}

# Where the leaf netlists come from: signoff's netlist, or the ones `make netlist` built.
proc stab::leaf_file {cell} {
    if {[spice::under_signoff]} { return $::env(SIGNOFF_NETLIST) }
    set f [file join $::spice::root build netlist $cell.spice]
    if {![file exists $f]} { error "stab: no netlist $f: run 'make netlist' first" }
    return $f
}

# A copy of amplifier CELL (amp1/amp2) in which the gate of the source PMOS (every PMOS whose gate
# is vcmfb) is renamed cmg, so that the common-mode loop opens there; ports gpp gpn vcmfb cmg added.
proc stab::amp_copy {cell} {
    set L [stab::subckt_lines [stab::leaf_file $cell] $cell]
    set out {}; set n 0
    foreach l $L {
        set tok [regexp -all -inline {\S+} $l]
        if {[regexp -nocase {^\.subckt} $l]} {
            lset tok 1 ${cell}_stab
            lappend out "[join $tok] gpp gpn vcmfb cmg"
            continue
        }
        set model [lsearch -inline -regexp $tok {(?i)pmos}]
        if {[string match -nocase x* [lindex $tok 0]] && [llength $tok] > 5 && $model ne ""
            && [string equal -nocase [lindex $tok 2] vcmfb]} {
            lset tok 2 cmg
            incr n
            lappend out [join $tok]
            continue
        }
        lappend out $l
    }
    if {!$n} { error "stab: no PMOS with its gate on vcmfb in $cell" }
    return [join $out \n]
}

# A copy of integrator K (spice/isldsm_intK.sp) whose amplifier is the copy above, with its input
# pins on ain_p/ain_n (the summing nodes sp_p/sp_n stay on the capacitors) and the floating nodes
# brought out as ports.
proc stab::int_copy {k} {
    set f [file join $::spice::root spice isldsm_int$k.sp]
    set L [stab::subckt_lines $f isldsm_int$k]
    set extra "sp_p sp_n ain_p ain_n a_gpp a_gpn a_cmr a_cmg"
    if {$k == 2} { append extra " bx_p bx_n" }
    set out {}; set found 0
    foreach l $L {
        set tok [regexp -all -inline {\S+} $l]
        if {[regexp -nocase {^\.subckt} $l]} {
            lset tok 1 isldsm_int${k}_stab
            lappend out "[join $tok] $extra"
        } elseif {[string equal -nocase [lindex $tok end] isldsm_amp$k]} {
            if {[lindex $tok 1] ne "sp_p" || [lindex $tok 2] ne "sp_n"} {
                error "stab: the amplifier of isldsm_int$k is not on sp_p/sp_n"
            }
            lset tok 1 ain_p
            lset tok 2 ain_n
            lset tok end "a_gpp a_gpn a_cmr a_cmg isldsm_amp${k}_stab"
            lappend out [join $tok]
            incr found
        } else {
            lappend out $l
        }
    }
    if {$found != 1} { error "stab: no single isldsm_amp$k in isldsm_int$k" }
    return [join $out \n]
}

# ---------------------------------------------------------------------------------------------
# Second-order loop: phase margin from the step overshoot (fraction).
proc stab::pm_from_os {os} {
    set lo [expr {log($os)}]
    set z [expr {-$lo / sqrt(acos(-1) ** 2 + $lo * $lo)}]
    return [expr {atan(2 * $z / sqrt(sqrt(1 + 4 * $z ** 4) - 2 * $z * $z)) * 180 / acos(-1)}]
}
proc stab::pm_bound {} { return [expr {atan(2 / sqrt(sqrt(5) - 2)) * 180 / acos(-1)}] }

# Linear interpolation in a list of {t v} samples.
proc stab::at {pts t} {
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] t0 v0
        lassign [lindex $pts $i] t1 v1
        if {$t >= $t0 && $t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
    }
    error "stab: time $t outside the sampled window"
}

# Differential step in PH2: pts from before PH2D rises to the end of PH2. Overshoot beyond the
# final value and the undershoot after that peak, as fractions of the step.
proc stab::dm_step {pts t0 tf} {
    set x0 [stab::at $pts $t0]
    set xf [stab::at $pts $tf]
    set s [expr {$xf - $x0}]
    set ymax -1e9; set tpk $t0
    foreach p $pts {
        lassign $p t v
        if {$t < $t0 || $t > $tf} { continue }
        set y [expr {($v - $x0) / $s}]
        if {$y > $ymax} { set ymax $y; set tpk $t }
    }
    set ymin 1e9
    foreach p $pts {
        lassign $p t v
        if {$t < $tpk || $t > $tf} { continue }
        set y [expr {($v - $x0) / $s}]
        if {$y < $ymin} { set ymin $y }
    }
    return [list [expr {max(0.0, $ymax - 1)}] [expr {max(0.0, 1 - $ymin)}] $s]
}

# Common-mode kick: d = kicked window less the same window of a cycle with no kick (4 cycles
# earlier, same BIT). The kick is the extreme of d from its final value; the overshoot is the
# opposite-sign excursion after it, and the ringing the next same-sign one, as fractions of the kick.
proc stab::cm_kick {pk pr t0 tf} {
    set d {}
    foreach p $pk r $pr {
        lappend d [list [lindex $p 0] [expr {[lindex $p 1] - [lindex $r 1]}]]
    }
    set df [stab::at $d $tf]
    set d [lmap p $d { expr {[lindex $p 0] >= $t0 && [lindex $p 0] <= $tf ? $p : [continue]} }]
    set k 0; set tk $t0
    foreach p $d {
        lassign $p t v
        if {abs($v - $df) > abs($k)} { set k [expr {$v - $df}]; set tk $t }
    }
    if {$k == 0} { error "stab: the common-mode kick did not move the output" }
    set os 0.0; set to $tk
    foreach p $d {
        lassign $p t v
        if {$t <= $tk} { continue }
        set e [expr {-($v - $df) / $k}]
        if {$e > $os} { set os $e; set to $t }
    }
    set ring 0.0
    foreach p $d {
        lassign $p t v
        if {$os == 0 || $t <= $to} { continue }
        set e [expr {($v - $df) / $k}]
        if {$e > $ring} { set ring $e }
    }
    return [list $os $ring $k]
}

# A bench source at BASE with a kick of kick_v in cycle k and of -kick_v in cycle k+4: raised 10 ns
# into PH1, so that PH1D samples it, and lowered 40 ns after the half period, when PH1D has opened;
# the second kick returns the charge that the first left on the integrators.
proc stab::pwl_kick {base k} {
    variable kick_v
    set T $::chip::T
    set p [list 0 "{$base}"]
    foreach {n s} [list $k 1 [expr {$k + 4}] -1] {
        set a [expr {$n * $T + 10e-9}]
        set b [expr {$n * $T + $T / 2 + 40e-9}]
        set v "{$base+[expr {$s * $kick_v}]}"
        lappend p $a "{$base}" [expr {$a + 1e-9}] $v $b $v [expr {$b + 1e-9}] "{$base}"
    }
    return "pwl([join $p])"
}

# ---------------------------------------------------------------------------------------------
# The transient: settled operating point and PH2 waveforms.
proc stab::settle {c code} {
    variable rst; variable ncyc; variable pattern; variable kick1; variable kick2; variable kick_v
    variable dt; variable float1; variable float2
    set T $::chip::T
    set half [expr {[dict get $c vddd] / 2.0}]
    # BIT: low in RST, then the pattern; it changes 40 ns into the cycle, in PH1 (after the
    # comparator's CKC edge, as the SR latch would)
    set bit [list 0 0]
    set prev 0
    for {set n $rst} {$n < $ncyc} {incr n} {
        set b [lindex $pattern [expr {($n - $rst) % [llength $pattern]}]]
        if {$b != $prev} {
            set t [expr {$n * $T + 40e-9}]
            lappend bit $t $prev [expr {$t + 1e-9}] $b
            set prev $b
        }
    }
    set body [chip::openloop $code {dc 0} $bit $rst]
    # the kicks (bench sources): a common-mode step of both inputs and a step of VCM, each raised
    # 10 ns into PH1 of its cycle, so that PH1D samples it, and lowered after PH1D has opened; the
    # same kick of opposite sign 4 cycles later returns the charge it left on the integrators.
    set L {}
    foreach l [split $body \n] {
        switch -regexp -- $l {
            {^vinp inps 0 } { lappend L "vinp inps 0 [stab::pwl_kick vdd/2 $kick1]" }
            {^vinn inns 0 } { lappend L "vinn inns 0 [stab::pwl_kick vdd/2 $kick1]" }
            {^vcms vcms 0 } { lappend L "vcms vcms 0 [stab::pwl_kick vdd/2 $kick2]" }
            default { lappend L $l }
        }
    }
    foreach v {vinp vinn vcms} {
        if {[lsearch -regexp $L "^$v .*pwl"] < 0} { error "stab: chip::openloop has no source $v to kick" }
    }
    # the clock generator's non-overlap latch has no DC solution of its own: start it in PH2, as the
    # clock (low at t = 0) has it (notes, stab-clkgen-op)
    lappend L ".nodeset v(ph1)=0 v(ph1b)={vddd} v(ph1d)=0 v(ph1db)={vddd} v(ph2)={vddd} v(ph2b)=0 v(ph2d)={vddd} v(ph2db)=0"
    set body [join $L \n]

    set nodes {x1p x1n x2p x2n vdda vcm xi1.xa.vs xi1.xa.vt xi2.xa.vs xi2.xa.vt}
    foreach p [concat $float1 $float2] { lappend nodes [lindex $p 0] }
    set save "save v(ph2) v(ph2d)"
    foreach n $nodes { append save " v($n)" }
    set ctl [list ".control" $save "tran 1n [expr {$ncyc * $T + 30e-9}] 0 5n" \
        "let d1 = v(x1p) - v(x1n)" "let d2 = v(x2p) - v(x2n)" \
        "let c1 = (v(x1p) + v(x1n)) / 2" "let c2 = (v(x2p) + v(x2n)) / 2"]
    # PH2 edges of the windows and the operating-point reads (end of PH2 of the last cycle, and of
    # the cycle 4 earlier for the settling check)
    set last [expr {$ncyc - 1}]
    set wins [list [expr {$last - 3}] [expr {$last - 2}] [expr {$last - 1}] $last \
        $kick1 [expr {$kick1 - 4}] $kick2 [expr {$kick2 - 4}]]
    foreach k [lsort -unique -integer [concat $wins [expr {$last - 4}]]] {
        set td [expr {$k * $T + 10e-9}]
        lappend ctl "meas tran e${k}_ph2r when v(ph2)=$half rise=1 td=$td" \
            "meas tran e${k}_ph2dr when v(ph2d)=$half rise=1 td=$td" \
            "meas tran e${k}_ph2f when v(ph2)=$half fall=1 td=[expr {$k * $T + $T / 2 + 10e-9}]"
    }
    foreach {tag k} [list op $last op4 [expr {$last - 4}]] {
        lappend ctl "let t_$tag = e${k}_ph2f - 2e-9"
        foreach n $nodes {
            lappend ctl "meas tran ${tag}_[string map {. _} $n] find v($n) at=\$&t_$tag"
        }
    }
    # samples through PH2 (from 5 ns before the half period to 10 ns into the next cycle: PH2 ends
    # a few ns after the clock edge)
    set sig {}
    foreach k [lrange $wins 0 3] { lappend sig $k d1 $k d2 }
    lappend sig $kick1 c1 [expr {$kick1 - 4}] c1 $kick2 c2 [expr {$kick2 - 4}] c2
    set n0 [expr {int(($T / 2 - 5e-9) / $dt)}]
    set n1 [expr {int(($T + 10e-9) / $dt)}]
    foreach {k s} $sig {
        for {set i $n0} {$i <= $n1} {incr i} {
            set t [expr {$k * $T + $i * $dt}]
            lappend ctl "meas tran w${k}_${s}_$i find $s at=$t"
        }
    }
    lappend ctl ".endc"
    set figs [spice::run stab_tran/[dict get $c name] $c "$body\n[join $ctl \n]"]

    # waveforms as {t v} lists
    set wave [dict create]
    foreach {k s} $sig {
        set pts {}
        for {set i $n0} {$i <= $n1} {incr i} {
            lappend pts [list [expr {$k * $T + $i * $dt}] [spice::fig $figs w${k}_${s}_$i]]
        }
        dict set wave $k,$s $pts
    }
    return [list $figs $wave $wins]
}

# ---------------------------------------------------------------------------------------------
# The .ac deck of both integrators frozen in PH2, floating nodes tied at OP (dict node -> volts).
proc stab::loops {c code op} {
    variable rtie; variable rtie_dc; variable fstart; variable fstop; variable ppd; variable float1; variable float2
    set body [chip::openloop $code {dc 0} 1 0]
    set L {}
    foreach l [split $body \n] {
        set first [lindex [regexp -all -inline {\S+} $l] 0]
        if {$first in {xclk xdac vclk rclk vrst vbit vbitb rbit rbitb}} { continue }
        if {$first eq "xi1"} {
            regsub { isldsm_int1$} $l { s1_spp s1_spn s1_ainp s1_ainn s1_gpp s1_gpn s1_cmr s1_cmg isldsm_int1_stab} l
        }
        if {$first eq "xi2"} {
            regsub { isldsm_int2$} $l { s2_spp s2_spn s2_ainp s2_ainn s2_gpp s2_gpn s2_cmr s2_cmg s2_bxp s2_bxn isldsm_int2_stab} l
        }
        lappend L $l
    }
    if {[lsearch -regexp $L {isldsm_int1_stab$}] < 0 || [lsearch -regexp $L {isldsm_int2_stab$}] < 0} {
        error "stab: chip::openloop has no xi1/xi2 to freeze"
    }
    lappend L "* the clock generator and DAC frozen in PH2 (bench sources): PH2, PH2D, EA high"
    foreach {n v} {ph1 0 ph1b {vddd} ph1d 0 ph1db {vddd} ph2 {vddd} ph2b 0 ph2d {vddd} ph2db 0
                   ea {vddd} eab 0 eb 0 ebb {vddd} ckc 0 rst 0} {
        lappend L "vf_$n $n 0 $v"
    }
    # 1 TOhm alone does not hold a node at DC: the off switches around it leak through a few GOhm
    # and the operating point slides to where the leaks balance (notes, stab-tie-leakage). The tie
    # is 1 kOhm for the operating point and 1 TOhm for the small signal (ngspice's ac= value).
    lappend L "* bench instrumentation: the nodes that float in PH2 tied to their settled voltages"
    lappend L "* (1 kOhm at DC to hold the settled operating point, 1 TOhm in .ac)"
    foreach {k fl} [list 1 $float1 2 $float2] {
        foreach p $fl {
            lassign $p tn port
            set net [dict get {sp_p spp sp_n spn a_gpp gpp a_gpn gpn a_cmr cmr bx_p bxp bx_n bxn} $port]
            set v [dict get $op $tn]
            lappend L "rtie_s${k}_$net s${k}_$net tie_s${k}_$net $rtie_dc ac=$rtie" "vtie_s${k}_$net tie_s${k}_$net 0 $v"
        }
    }
    # The outputs too: their DC level is the open-loop balance of the two inverters' currents, which
    # tens of nA move by 100 mV; tied, they hold the settled state, and the tie's current is what
    # the transient still carried at the end of PH2 (printed).
    foreach n {x1p x1n x2p x2n} {
        lappend L "rtie_$n $n tie_$n $rtie_dc ac=$rtie" "vtie_$n tie_$n 0 [dict get $op $n]"
    }
    lappend L "* bench instrumentation: double injection points (voltage in series, current into the junction)"
    foreach k {1 2} {
        # differential: summing node (return) -> amplifier input pin (forward), P and N antisymmetric
        lappend L "vjp$k s${k}_spp s${k}_jp dc 0 ac 0" "vmp$k s${k}_jp s${k}_ainp dc 0" "ijp$k 0 s${k}_jp dc 0 ac 0"
        lappend L "vjn$k s${k}_spn s${k}_jn dc 0 ac 0 180" "vmn$k s${k}_jn s${k}_ainn dc 0" "ijn$k 0 s${k}_jn dc 0 ac 0 180"
        # common mode: CMFB node (return) -> gate of the source PMOS (forward)
        lappend L "vjc$k s${k}_cmr s${k}_jc dc 0 ac 0" "vmc$k s${k}_jc s${k}_cmg dc 0" "ijc$k 0 s${k}_jc dc 0 ac 0"
    }
    lappend L [stab::amp_copy isldsm_amp1] [stab::amp_copy isldsm_amp2] [stab::int_copy 1] [stab::int_copy 2]

    set ctl [list ".control" "op"]
    foreach n {x1p x1n x2p x2n} {
        lappend ctl "let itie_$n = i(vtie_$n)" "print itie_$n"
    }
    set sweep "ac dec $ppd $fstart $fstop"
    set all {vjp1 vjn1 vjc1 ijp1 ijn1 ijc1 vjp2 vjn2 vjc2 ijp2 ijn2 ijc2}
    set plot 0
    foreach {name k mode} {amp1_dm 1 dm amp1_cm 1 cm amp2_dm 2 dm amp2_cm 2 cm} {
        if {$mode eq "dm"} {
            set vs [list vjp$k vjn$k]; set is [list ijp$k ijn$k]
            set r "(v(s${k}_spp) - v(s${k}_spn))"; set f "(v(s${k}_ainp) - v(s${k}_ainn))"
            set ir "(i(vjp$k) - i(vjn$k))"; set if "(i(vmp$k) - i(vmn$k))"
        } else {
            set vs [list vjc$k]; set is [list ijc$k]
            set r "v(s${k}_cmr)"; set f "v(s${k}_cmg)"; set ir "i(vjc$k)"; set if "i(vmc$k)"
        }
        foreach s $all { lappend ctl "alter @$s\[acmag\]=[expr {$s in $vs}]" }
        lappend ctl $sweep "let tv = -$r / $f"
        incr plot
        set pv ac$plot
        foreach s $all { lappend ctl "alter @$s\[acmag\]=[expr {$s in $is}]" }
        lappend ctl $sweep "let ti = -$ir / $if"
        incr plot
        lappend ctl "let tl = ($pv.tv * ti - 1) / ($pv.tv + ti + 2)" \
            "let tm = mag(tl)" "let tp = 180 / pi * cph(tl)" \
            "meas ac ${name}_ugf when tm=1 fall=1" \
            "meas ac ${name}_ph find tp at=\$&${name}_ugf" \
            "meas ac ${name}_t0 find tm at=$fstart" \
            "meas ac ${name}_p0 find tp at=$fstart"
    }
    lappend ctl ".endc"
    return [spice::run stab_ac/[dict get $c name] $c "[join $L \n]\n[join $ctl \n]"]
}

# ---------------------------------------------------------------------------------------------
proc stab::margins {c code} {
    variable float1; variable float2; variable kick1; variable kick2
    set T $::chip::T
    lassign [stab::settle $c $code] tf wave wins
    set last [lindex $wins 3]
    # the settled operating point (end of PH2 of the last cycle)
    set op [dict create]
    set drift 0.0
    foreach p [concat $float1 $float2 {x1p x1n x2p x2n}] {
        set n [lindex $p 0]
        set key [string map {. _} $n]
        dict set op $n [spice::fig $tf op_$key]
        set drift [expr {max($drift, abs([spice::fig $tf op_$key] - [spice::fig $tf op4_$key]))}]
    }
    set af [stab::loops $c $code $op]

    set r [dict create]
    set vdda [spice::fig $tf op_vdda]
    foreach k {1 2} {
        set outp [spice::fig $tf op_x${k}p]; set outn [spice::fig $tf op_x${k}n]
        dict set r amp${k}_op_tail_v [format %.4f [spice::fig $tf op_xi${k}_xa_vt]]
        dict set r amp${k}_op_source_v [format %.4f [expr {$vdda - [spice::fig $tf op_xi${k}_xa_vs]}]]
        dict set r amp${k}_op_vcmfb_v [format %.4f [spice::fig $tf op_xi${k}_xa_vcmfb]]
        dict set r amp${k}_op_outcm_v [format %.4f [expr {($outp + $outn) / 2}]]
        set it [expr {1e9 * max(abs([spice::fig $af itie_x${k}p]), abs([spice::fig $af itie_x${k}n]))}]
        dict set r amp${k}_op_tie_na [format %.2f $it]
    }
    dict set r stab_settle_mv [format %.3f [expr {1e3 * $drift}]]

    # step responses: differential over the last four PH2 windows (worst), common mode at the kicks
    set step [dict create]
    foreach k {1 2} {
        set os 0.0; set ring 0.0
        foreach w [lrange $wins 0 3] {
            set t0 [expr {[spice::fig $tf e${w}_ph2dr] - 1e-9}]
            set t1 [expr {[spice::fig $tf e${w}_ph2f] - 2e-9}]
            lassign [stab::dm_step [dict get $wave $w,d$k] $t0 $t1] o g s
            if {abs($s) < 0.02} { continue }
            set os [expr {max($os, $o)}]; set ring [expr {max($ring, $g)}]
        }
        dict set step amp${k}_dm [list $os $ring]
        set kk [expr {$k == 1 ? $kick1 : $kick2}]
        # from 5 ns after PH2D rises: the switch edges themselves leave a sample-wide spike in d
        set t0 [expr {[spice::fig $tf e${kk}_ph2dr] + 5e-9}]
        set t1 [expr {[spice::fig $tf e${kk}_ph2f] - 2e-9}]
        lassign [stab::cm_kick [dict get $wave $kk,c$k] [dict get $wave [expr {$kk - 4}],c$k] \
            $t0 $t1] o g kv
        dict set step amp${k}_cm [list $o $g]
        dict set r amp${k}_cm_kick_mv [format %.2f [expr {1e3 * $kv}]]
    }
    foreach name {amp1_dm amp1_cm amp2_dm amp2_cm} {
        set ugf [spice::fig $af ${name}_ugf]
        set pm [expr {180.0 + [spice::fig $af ${name}_ph]}]
        set p0 [spice::fig $af ${name}_p0]
        if {abs($p0) > 45} { error "stab: $name: T at $::stab::fstart Hz has phase $p0 deg (positive feedback or a dead loop)" }
        dict set r ${name}_pm_deg [format %.2f $pm]
        dict set r ${name}_ugf_mhz [format %.3f [expr {$ugf / 1e6}]]
        dict set r ${name}_t0_db [format %.2f [expr {20 * log10([spice::fig $af ${name}_t0])}]]
        lassign [dict get $step $name] os ring
        dict set r ${name}_os_pct [format %.2f [expr {100 * $os}]]
        dict set r ${name}_ring_pct [format %.2f [expr {100 * $ring}]]
        if {$os < 0.005} {
            set spm [stab::pm_bound]; set bound 1
            set agree [expr {$pm >= $spm - 10}]
        } else {
            set spm [stab::pm_from_os $os]; set bound 0
            set agree [expr {abs($pm - $spm) <= 10}]
        }
        dict set r ${name}_step_pm_deg [format %.2f $spm]
        dict set r ${name}_step_bound $bound
        dict set r ${name}_agree $agree
    }
    return $r
}

proc stab::main {argv} {
    set c [corner::from_signoff]
    if {$c eq ""} {
        if {[llength $argv] < 1} { error "usage: tclsh tcl/stab.tcl CORNER \[CODE\]" }
        set c [corner::resolve [lindex $argv 0]]
    }
    set code [dict get [trim::code_for $c [lindex $argv 1] stab] code]
    if {$code < 0 || $code > 31} { error "code $code is outside 0..31" }
    puts "trim_code = $code"
    dict for {k v} [stab::margins $c $code] { puts "$k = $v" }
}

if {[info exists argv0] && [file tail $argv0] eq "stab.tcl"} {
    if {[catch {stab::main $argv} err]} { puts stderr "stab: $err"; exit 1 }
}
