# noise.tcl -- the noise bench (the architecture, Noise; the specification's noise row): the
# input-referred noise of the modulator from 20 Hz to 10 kHz, typical process, 70 C, schematic.
#
# ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is
# an ESTIMATE from the capacitors' kT/C plus the amplifiers' .noise in the integrating phase (PH2),
# not a simulation of the clocked circuit's noise. Usage:
#   tclsh tcl/noise.tcl CORNER [CODE]     (under signoff the corner is signoff's; the row sets 70 C)
# Outside signoff the corner runs at 70 C, as the row says. Without CODE (and always under signoff)
# the production trim runs first for the corner's process at 1.2 V and 27 C and its code is held.
#
# Steps (R4: no DC operating point of a circuit with a switched-capacitor CMFB is trusted):
#  1. Settle: the two integrators with the loop open (chip::openloop), INP = INN = VCM, BIT
#     alternating each cycle (it changes a quarter period into PH1, as the comparator's does) and
#     u = -0.5 FS in the first cycle only (BIT = 0 there), so that x1 swings +-0.2 FS about zero
#     and x2 stays bounded (the closed loop's idle pattern); RST for 3 cycles, then 30 cycles.
#     The voltages of the nodes that float in PH2 are read 1 ns before the last PH2 falls (BIT = 1
#     in that PH2: x1 = -0.2 FS); settle_drift_mv is their largest change over the last two cycles.
#  2. .noise of the same circuit in PH2: the clock generator and the DAC replaced by DC levels
#     (PH2, PH2D, EA high; PH1, PH1D, CKC, EB low; complements opposite; RST low), each floating
#     node tied to its settled voltage. R4 asks for a tie of at least 1 TOhm; a resistor fails
#     here: the off switches' and junctions' leakage (GOhm) pulls a node held only by 1 TOhm far
#     from its settled voltage (int1's summing nodes went from 0.34 V to 0.61-0.65 V). The tie is
#     a 1e12 H bench inductor from a DC source at the settled voltage: a DC short, so the
#     operating point is the settled one, and 1.3e14 Ohm at 20 Hz (more above), noiseless. The
#     noise input is an AC source in series with the reference path of Cs1's P-side bottom plate
#     (between VREFP and int1's VREFP pin), so inoise is referred to the modulator input; output
#     x1p - x1n.
#     The clocked integrator has no CDS: amp1's input noise vn enters each PH2 like an input
#     (Cs1 vn onto Ci1 a cycle), while in the continuous PH2 circuit x1 = (1 + Cs1/Ci1) vn and
#     inoise = x1 / (Cs1/Ci1). So vn is read from x1 by the noise gain 1 + G (G = |x1/vin|):
#       amp1_inband_uv   x1 noise over 20 Hz-10 kHz of every channel-thermal, 1/f and resistor
#                        source (amp1, its bias, the switches), over 1 + G; amp1_dev_inband_uv
#                        is amp1's devices alone
#       amp1_sampled_uv  amp1's devices' x1 noise over 10 kHz-1 GHz (the closed-loop bandwidth
#                        lies well inside), over 1 + G: the noise that the top-plate switch
#                        freezes at the end of PH2, white in Nyquist, in-band share 1/OSR
#     Printed beside them, not in the sum: ct_inband_uv, .noise's own inoise over 20 Hz-10 kHz
#     (x1 over G), and leak_ct_uv, its share from the shot noise of gate and junction currents
#     (sources ig*, ib*). In the continuous circuit those currents integrate without bound on
#     the nodes that float (1/f^2 at x1); in the clocked one the summing node is a switched
#     capacitor (about 1/(Cs1 fs) = 0.5 MOhm) and gpp, gpn, vcmfb are refreshed each PH1, so they
#     are not counted. amp1_sampled_g_uv is amp1_sampled_uv referred by G instead (upper bound).
#     The level-shift refresh: each PMOS gate (gpp, gpn of both amplifiers) is recharged every
#     cycle by its refresh capacitor Cr (XCLRP, XCLRN), a switched-capacitor resistor of
#     R = 1 / (fs Cr) whose noise is that of a resistor of that value below fs, low-passed by the
#     gate's capacitance (its kT/C lands mostly in band). In the .noise deck each gate also has a
#     noisy resistor R across its level-shift capacitor, to its summing node through a noiseless
#     source at the settled level shift (rrfa1p, rrfa1n, rrfa2p, rrfa2n; the design's Cr from the
#     schematic netlist's geometry and a small AC run, the extraction's few fF beside Cr left out):
#       refresh1_uv      amp1's two gates, in band at x1, over 1 + G like amp1's own sources
#                        (amp1_inband_uv holds the other sources; the refresh is not counted twice)
#       refresh2_uv      amp2's two gates, referred like amp2's in-band noise, over int1's gain
#  3. kT/C of int1: 4 k T / (Cs1 OSR), Cs1 per side from the netlist's XCSP (w, l, m of cap_cmim)
#     and a small AC run of that capacitor at the corner.
#  4. int2 and comparator, referred to x1 and divided by int1's gain at 10 kHz,
#     |H1| = G / (2 sin(pi 10 kHz / fs)) (G about 0.4), the smallest in band:
#       int2 kT/C  4 k T (Cs2x + Cs2d) / (Cs2x^2 OSR), from the netlist's XCXP and XCDP
#       amp2       .noise at x2 of amp2's devices, a second noise input in Cs2d's reference path:
#                  in band its vn (channel and 1/f sources over 1 + (Cs2x+Cs2d)/Ci2) times
#                  (Cs2x + Cs2d)/Cs2x; above band its x2 noise over 0.8, in-band share 1/OSR
#       comparator an assumed 1 mV rms at x2 (not simulated: the StrongARM is dynamic), white in
#                  Nyquist, / OSR, over int2's gain at 10 kHz
# Prints each term in uV, vin_uvrms (their root sum of squares) and the operating point of the
# .noise run beside them: op_tail_v (amp1 tail drop), op_source_v (VDDA - vs), op_vcmfb_v,
# op_outcm_v (x1 common mode), with op_match_mv, the largest difference between that operating
# point and the settled transient on the tied nodes and amp1's vs and vt, and tr_outcm_v, the
# settled x1 common mode. cs1_ff and int1_gain are the capacitor and gain used.

source [file join [file dirname [info script]] trim.tcl]

namespace eval noise {
    variable osr 128
    variable f_lo 20.0
    variable f_hi 10e3
    variable f_top 1e9              ;# upper end of the broadband integration
    variable rst 3                  ;# cycles of RST
    variable cycles 30              ;# even: the last cycle has BIT = 1 and brings x1 back
    variable ltie 1e12              ;# bench tie inductors, H: 1.3e14 Ohm at 20 Hz (R4: >= 1 TOhm)
    variable kB 1.380649e-23
    variable g2 0.8                 ;# int2's weight of x1
    variable comp_vn 1e-3           ;# comparator noise at x2, V rms: an assumed bound
    # nodes that float in PH2 (their settled voltages tie them in the .noise deck)
    variable floating {
        xi1.sp_p xi1.sp_n x1p x1n xi1.xa.vcmfb xi1.xa.gpp xi1.xa.gpn
        xi2.sp_p xi2.sp_n x2p x2n xi2.bx_p xi2.bx_n xi2.xa.vcmfb xi2.xa.gpp xi2.xa.gpn
    }
    # read beside them for the operating point
    variable opnodes { xi1.xa.vt xi1.xa.vs }
}

proc noise::figname {node} { return s_[string map {. _} $node] }

# 1. Settled voltages at the end of the last PH2: a dict node -> V, plus the drift over two cycles.
proc noise::settle {c code} {
    variable rst; variable cycles; variable floating; variable opnodes
    set T $::chip::T
    set bit {}
    set lvl 0
    lappend bit 0 $lvl
    for {set j 0} {$j <= $rst + $cycles} {incr j} {
        set k [expr {$j - $rst}]
        set new [expr {($k % 2 + 2) % 2}]
        set t [expr {$j * $T + $T / 4}]
        lappend bit $t $lvl [expr {$t + 1e-9}] $new
        set lvl $new
    }
    # u = -0.5 FS in the first counted cycle only (BIT = 0 there: u - v = +0.5 FS): x1 then swings
    # +-0.2 FS about zero and x2 stays bounded, the idle pattern of the closed loop
    set t1 [expr {($rst - 0.25) * $T}]
    set t2 [expr {($rst + 0.75) * $T}]
    set u [list pwl 0 0 $t1 0 [expr {$t1 + 1e-9}] [expr {-0.5 * $::chip::fs}] \
                    $t2 [expr {-0.5 * $::chip::fs}] [expr {$t2 + 1e-9}] 0]
    set body [chip::openloop $code $u $bit $rst]
    set tend [expr {($rst + $cycles) * $T + $T / 4}]
    set nodes [concat $floating $opnodes]
    set half [expr {[dict get $c vddd] / 2.0}]
    set ctl [list ".control" "save v(ph2) v(vdda) [join [lmap n $nodes {format v(%s) $n}]]" \
        "tran 5n $tend 0 10n" \
        "meas tran t_ph2 when v(ph2)=$half fall=last" \
        "let t_read = t_ph2 - 1e-9" "let t_prev = t_read - [expr {2 * $T}]"]
    foreach n $nodes {
        set f [noise::figname $n]
        lappend ctl "meas tran $f find v($n) at=\$&t_read" "meas tran p$f find v($n) at=\$&t_prev"
    }
    lappend ctl "meas tran s_vdda find v(vdda) at=\$&t_read" ".endc"
    set figs [spice::run noise_settle/[dict get $c name] $c "$body\n[join $ctl \n]"]
    set t_ph2 [spice::fig $figs t_ph2]
    if {$t_ph2 < $tend - $T} { error "the last PH2 did not end within the run (t = $t_ph2 s)" }
    set v [dict create]
    set drift 0.0
    foreach n $nodes {
        set f [noise::figname $n]
        dict set v $n [spice::fig $figs $f]
        set drift [expr {max($drift, abs([spice::fig $figs $f] - [spice::fig $figs p$f]))}]
    }
    dict set v vdda [spice::fig $figs s_vdda]
    return [list $v $drift]
}

# 2. The .noise deck of the two integrators in PH2, each floating node tied to its settled voltage
# through a bench inductor: a DC short, so that the operating point is the settled one, and above
# 1 TOhm at every frequency of the runs (noiseless, as ngspice's inductors are).
proc noise::deck {c code settled refresh} {
    variable floating; variable ltie
    set lines [split [chip::openloop $code {dc 0} 1 1] \n]
    set out {}
    set seen {}
    foreach l $lines {
        set toks [regexp -all -inline {\S+} $l]
        set e [string tolower [lindex $toks 0]]
        switch -- $e {
            vclk - rclk - vbit - vbitb - rbit - rbitb { lappend seen $e }
            vrst { lappend out "vrst rst 0 0"; lappend seen $e }
            xclk {
                lappend seen $e
                lappend out "* bench: the clock generator's outputs held in PH2 (DC levels, instrumentation)"
                foreach {n lv} {ph1 0 ph1b {{vddd}} ph1d 0 ph1db {{vddd}} ph2 {{vddd}} ph2b 0
                                 ph2d {{vddd}} ph2db 0 ckc 0} {
                    lappend out "v$n $n 0 dc $lv"
                }
            }
            xdac {
                lappend seen $e
                lappend out "* bench: the DAC's enables for BIT = 1 in PH2D (DC levels, instrumentation)"
                lappend out "vea ea 0 dc {vddd}" "veab eab 0 dc 0" "veb eb 0 dc 0" "vebb ebb 0 dc {vddd}"
            }
            xi1 {
                lappend seen $e
                # int1's VREFP pin (the 7th node) through the noise input source
                if {[lindex $toks 6] ne "vrefp"} { error "unexpected int1 instance '$l'" }
                lappend out "* bench: noise input in series with the reference path of Cs1's P-side bottom plate"
                lappend out "vnin vrefp_in vrefp dc 0 ac 1"
                lappend out [join [lreplace $toks 6 6 vrefp_in]]
            }
            xi2 {
                lappend seen $e
                # int2's VREFP pin (the 7th node): the reference path of Cs2d's P side in PH2D
                if {[lindex $toks 6] ne "vrefp"} { error "unexpected int2 instance '$l'" }
                lappend out "* bench: a second noise input, in series with the reference path of Cs2d's P side"
                lappend out "vnin2 vrefp_in2 vrefp dc 0 ac 1"
                lappend out [join [lreplace $toks 6 6 vrefp_in2]]
            }
            default { lappend out $l }
        }
    }
    foreach e {xclk xdac xi1 xi2 vrst} {
        if {[lsearch -exact $seen $e] < 0} { error "chip::openloop has no '$e' line" }
    }
    lappend out "* bench instrumentation (R4): each node that floats in PH2 tied to its settled voltage by"
    lappend out "* a [format %.0e $ltie] H inductor: DC short, [format %.1e [expr {2 * acos(-1) * 20 * $ltie}]] Ohm at 20 Hz, noiseless"
    set i 0
    foreach n $floating {
        lappend out "vtie$i tie$i 0 dc [format %.7f [dict get $settled $n]]" "ltie$i $n tie$i $ltie"
        if {[dict exists $refresh $n]} {
            # the refresh recharges the level-shift capacitor from the summing node to the gate:
            # a resistor across it, from the gate to the summing node less the settled level shift
            lassign [dict get $refresh $n] name r sn
            set shift [expr {[dict get $settled $n] - [dict get $settled $sn]}]
            lappend out "* the level-shift refresh of $n: a switched-capacitor resistor 1/(fs Cr) across the"
            lappend out "* level-shift capacitor from $sn, noisy (the source is noiseless; no DC current)"
            lappend out "v$name ${name}_k $sn dc [format %.7f $shift]" "$name $n ${name}_k [format %.6g $r]"
        }
        incr i
    }
    return [join $out \n]
}

# The refresh resistors of the four PMOS gates: a dict node -> {name R}, R = 1/(fs Cr) with Cr the
# refresh capacitor XCLRP of each amplifier (XCLRN is the same size) in the schematic netlist.
proc noise::refresh_resistors {c} {
    set r [dict create]
    set L {}
    set ctl [list ".control" "ac lin 1 100k 100k"]
    foreach k {1 2} {
        set f [file join $::corner::root build netlist isldsm_amp$k.spice]
        set g [noise::cap_geometry isldsm_amp$k XCLRP [list $f]]
        lappend L "vcr$k acr$k 0 dc 0 ac 1" "xcr$k acr$k 0 cap_cmim w=[dict get $g w] l=[dict get $g l] m=[dict get $g m]"
        lappend ctl "let cr$k = abs(imag(i(vcr$k))) / (2*pi*100e3)" "print cr$k"
    }
    lappend ctl ".endc"
    set figs [spice::run noise_cr/[dict get $c name] $c "[join $L \n]\n[join $ctl \n]"]
    foreach k {1 2} {
        set cr [spice::fig $figs cr$k]
        set rr [expr {$::chip::T / $cr}]
        dict set r xi$k.xa.gpp [list rrfa${k}p $rr xi$k.sp_p]
        dict set r xi$k.xa.gpn [list rrfa${k}n $rr xi$k.sp_n]
        dict set r cr${k}_ff [expr {1e15 * $cr}]
    }
    return $r
}

# One .noise run: output v(OUT), band f0..f1, with per-device totals. Returns the figures.
proc noise::run_noise {c body tag outp outn src f0 f1 ppd} {
    set ctl [list ".control" "op" \
        "let op_tail_v = v(xi1.xa.vt)" "let op_source_v = v(vdda) - v(xi1.xa.vs)" \
        "let op_vcmfb_v = v(xi1.xa.vcmfb)" "let op_outcm_v = (v(x1p) + v(x1n))/2"]
    foreach n [concat $::noise::floating $::noise::opnodes] {
        lappend ctl "let o[noise::figname $n] = v($n)"
    }
    lappend ctl "print op_tail_v op_source_v op_vcmfb_v op_outcm_v"
    foreach n [concat $::noise::floating $::noise::opnodes] {
        lappend ctl "print o[noise::figname $n]"
    }
    lappend ctl "noise v($outp,$outn) $src dec $ppd $f0 $f1 1" \
        "setplot noise1" "let gain_v = onoise_spectrum / inoise_spectrum" \
        "let gain_min = vecmin(gain_v)" "let gain_max = vecmax(gain_v)" "print gain_min gain_max" \
        "setplot noise2" "print all" ".endc"
    return [spice::run noise_$tag/[dict get $c name] $c "$body\n[join $ctl \n]"]
}

# Root sum of squares of the per-source output totals of the devices whose names contain PATTERN.
# ngspice prints onoise_total_DEV (for OSDI devices not the sum of its parts) and
# onoise_total_DEV_SOURCE: only the leaves (no other name extends them) are summed. kind: all;
# leak, the shot noise of gate and junction currents (sources ig*, ib*), which flows into the
# nodes; volt, every other source (channel thermal and 1/f, resistors).
proc noise::device_total {figs pattern {kind all} {tol 0.02}} {
    set keys [lsearch -all -inline -glob [dict keys $figs] onoise_total_*]
    set prefix [dict create]
    foreach k $keys {
        set i 0
        while {[set i [string first _ $k [expr {$i + 1}]]] >= 0} {
            dict set prefix [string range $k 0 [expr {$i - 1}]] 1
        }
    }
    set s 0.0; set all 0.0
    foreach k $keys {
        if {$k eq "onoise_total" || [dict exists $prefix $k]} { continue }
        set v [dict get $figs $k]
        set all [expr {$all + $v * $v}]
        if {$pattern ne "" && [string first $pattern $k] < 0} { continue }
        set leak [regexp {_(ig[a-z]*|ib[a-z]*)$} $k]
        if {$kind eq "all" || ($kind eq "leak" && $leak) || ($kind eq "volt" && !$leak)} {
            set s [expr {$s + $v * $v}]
        }
    }
    # the leaves must add up to the run's total
    set tot [spice::fig $figs onoise_total]
    if {abs(sqrt($all) - $tot) > $tol * $tot} {
        error "the per-device noise ([format %.4g [expr {sqrt($all)}]] V) does not add up to onoise_total ($tot V)"
    }
    return [expr {sqrt($s)}]
}

# w, l, m of the cap_cmim instance INST in subcircuit SUB: from the signoff netlist when it holds
# SUB, else from spice/SUB.sp.
proc noise::cap_geometry {sub inst {files {}}} {
    if {![llength $files]} {
        set files [list [file join $::corner::root spice $sub.sp]]
        if {[info exists ::env(SIGNOFF_NETLIST)]} { set files [linsert $files 0 $::env(SIGNOFF_NETLIST)] }
    }
    foreach f $files {
        set text [spice::slurp $f]
        # join continuation lines
        regsub -all {\n\+} $text { } text
        set in 0
        foreach l [split $text \n] {
            set l [string tolower [string trim $l]]
            if {[regexp "^\\.subckt\\s+[string tolower $sub]\\s" $l]} { set in 1; continue }
            if {$in && [string match .ends* $l]} { break }
            if {$in && [lindex $l 0] eq [string tolower $inst]} {
                if {[lsearch -exact $l cap_cmim] < 0} { error "$sub.$inst is not a cap_cmim" }
                set g [dict create m 1]
                foreach kv [lrange $l 1 end] {
                    if {[regexp {^(w|l|m)=(\S+)$} $kv -> k v]} { dict set g $k $v }
                }
                if {![dict exists $g w] || ![dict exists $g l]} { error "no w or l on $sub.$inst" }
                return $g
            }
        }
    }
    error "no instance $inst in subcircuit $sub ([join $files {, }])"
}

# 3., 4. Capacitances (F) of the netlist's Cs1, Cs2x, Cs2d at the corner, from an AC run at 100 kHz.
proc noise::caps {c} {
    set L {}
    set ctl [list ".control" "ac lin 1 100k 100k"]
    foreach {name sub inst} {cs1 isldsm_int1 XCSP cs1n isldsm_int1 XCSN cs2x isldsm_int2 XCXP cs2d isldsm_int2 XCDP} {
        set g [noise::cap_geometry $sub $inst]
        lappend L "v$name a$name 0 dc 0 ac 1" \
            "x$name a$name 0 cap_cmim w=[dict get $g w] l=[dict get $g l] m=[dict get $g m]"
        lappend ctl "let $name = abs(imag(i(v$name))) / (2*pi*100e3)" "print $name"
    }
    lappend ctl ".endc"
    set figs [spice::run noise_caps/[dict get $c name] $c "[join $L \n]\n[join $ctl \n]"]
    set r [dict create]
    foreach n {cs1 cs1n cs2x cs2d} { dict set r $n [spice::fig $figs $n] }
    if {abs([dict get $r cs1] - [dict get $r cs1n]) > 1e-3 * [dict get $r cs1]} {
        error "Cs1 differs between the P and N sides"
    }
    return $r
}

proc noise::run {c code} {
    variable osr; variable f_lo; variable f_hi; variable f_top; variable kB
    variable g2; variable comp_vn; variable floating; variable opnodes
    set res [dict create]
    # 1. settle
    lassign [noise::settle $c $code] settled drift
    set refresh [noise::refresh_resistors $c]
    set body [noise::deck $c $code $settled $refresh]
    # 2. .noise of int1 in PH2: in band (input-referred) and above band (output, amp1's devices)
    set a [noise::run_noise $c $body x1_inband x1p x1n vnin $f_lo $f_hi 20]
    set b [noise::run_noise $c $body x1_broad x1p x1n vnin $f_hi $f_top 10]
    set gain [spice::fig $a gain_min]
    if {[spice::fig $a gain_max] > 1.05 * $gain || $gain < 0.3 || $gain > 0.5} {
        error "int1's gain in band is not flat near 0.4 ([spice::fig $a gain_min] to [spice::fig $a gain_max])"
    }
    # the continuous-time figure of the PH2 circuit, as .noise gives it (see the header)
    set ct_in [spice::fig $a inoise_total]
    set leak_ct [expr {[noise::device_total $a "" leak] / $gain}]
    # voltage-type sources: x1 = (1 + Cs1/Ci1) vn, and vn stands at the input of the clocked
    # integrator (no CDS)
    set all_in [noise::device_total $a "" volt]
    set rf1_out [noise::device_total $a rrfa1 volt]
    set amp1_in [expr {sqrt(max(0.0, $all_in ** 2 - $rf1_out ** 2)) / (1 + $gain)}]
    set rf1_in [expr {$rf1_out / (1 + $gain)}]
    set amp1_dev_in [expr {[noise::device_total $a xi1.xa. volt] / (1 + $gain)}]
    set amp1_broad_out [noise::device_total $b xi1.xa.]
    # what the top-plate switch freezes at the end of PH2 is Cs1 times amp1's noise at the summing
    # node, vn = x1 / (1 + Cs1/Ci1): referred by that noise gain (the figure used), and, as an upper
    # bound, by the signal gain (amp1_sampled_g_uv)
    set amp1_s [expr {$amp1_broad_out / (1 + $gain) / sqrt($osr)}]
    set amp1_s_g [expr {$amp1_broad_out / $gain / sqrt($osr)}]
    # 2b. amp2 at x2, the noise input in Cs2d's reference path (gain about 0.64)
    set c2 [noise::run_noise $c $body x2_inband x2p x2n vnin2 $f_lo $f_hi 20]
    set d2 [noise::run_noise $c $body x2_broad x2p x2n vnin2 $f_hi $f_top 10]
    set gain2 [spice::fig $c2 gain_min]
    set amp2_volt [noise::device_total $c2 xi2.xa. volt 0.3]
    set rf2_out [noise::device_total $c2 rrfa2 volt 0.3]
    # operating point of the .noise runs against the settled transient
    set match 0.0
    foreach n [concat $floating $opnodes] {
        set d [expr {abs([spice::fig $a o[noise::figname $n]] - [dict get $settled $n])}]
        set match [expr {max($match, $d)}]
    }
    # 3. kT/C of int1
    set cap [noise::caps $c]
    set kT [expr {$kB * ([dict get $c temp] + 273.15)}]
    set ktc1 [expr {sqrt(4 * $kT / ([dict get $cap cs1] * $osr))}]
    # 4. int2 and comparator, at x1, then over int1's gain at 10 kHz
    set cx [dict get $cap cs2x]; set cd [dict get $cap cs2d]
    set ktc2_x1 [expr {sqrt(4 * $kT * ($cx + $cd) / ($cx * $cx * $osr))}]
    # amp2: its vn at int2's input deposits (Cs2x + Cs2d) vn a cycle, x1-referred via Cs2x; above
    # band its output noise at x2, over 0.8, in-band share 1/OSR
    set amp2_vn [expr {$amp2_volt / (1 + $gain2 * ($cx + $cd) / $cd)}]
    set amp2_x1 [expr {sqrt(($amp2_vn * ($cx + $cd) / $cx) ** 2
                            + ([noise::device_total $d2 xi2.xa. all 0.3] / $g2) ** 2 / $osr)}]
    set w [expr {2 * sin(acos(-1) * $f_hi / (1.0 / $::chip::T))}]
    set h1 [expr {$gain / $w}]
    set h2 [expr {$g2 / $w}]
    set comp_x1 [expr {$comp_vn / sqrt($osr) / $h2}]
    # amp2's refresh: in band at x2 like amp2's vn, x1-referred via Cs2x
    set rf2_x1 [expr {$rf2_out / (1 + $gain2 * ($cx + $cd) / $cd) * ($cx + $cd) / $cx}]
    set int2c [expr {sqrt($ktc2_x1 ** 2 + $amp2_x1 ** 2 + $comp_x1 ** 2) / $h1}]
    set vin [expr {sqrt($ktc1 ** 2 + $amp1_in ** 2 + $amp1_s ** 2 + $rf1_in ** 2 + $int2c ** 2 + ($rf2_x1 / $h1) ** 2)}]
    foreach {k v} [list cs1_ff [expr {1e15 * [dict get $cap cs1]}] \
                       int1_gain $gain settle_drift_mv [expr {1e3 * $drift}] op_match_mv [expr {1e3 * $match}] \
                       amp1_dev_inband_uv [expr {1e6 * $amp1_dev_in}] \
                       ct_inband_uv [expr {1e6 * $ct_in}] leak_ct_uv [expr {1e6 * $leak_ct}] \
                       int2_ktc_uv [expr {1e6 * $ktc2_x1 / $h1}] amp2_uv [expr {1e6 * $amp2_x1 / $h1}] \
                       comp_uv [expr {1e6 * $comp_x1 / $h1}] \
                       kTC_int1_uv [expr {1e6 * $ktc1}] amp1_inband_uv [expr {1e6 * $amp1_in}] \
                       amp1_sampled_uv [expr {1e6 * $amp1_s}] amp1_sampled_g_uv [expr {1e6 * $amp1_s_g}] int2_comp_uv [expr {1e6 * $int2c}] \
                       cr1_ff [dict get $refresh cr1_ff] cr2_ff [dict get $refresh cr2_ff] \
                       refresh1_uv [expr {1e6 * $rf1_in}] refresh2_uv [expr {1e6 * $rf2_x1 / $h1}] \
                       refresh_uv [expr {1e6 * sqrt($rf1_in ** 2 + ($rf2_x1 / $h1) ** 2)}] \
                       vin_uvrms [expr {1e6 * $vin}]] {
        dict set res $k $v
    }
    foreach k {op_tail_v op_source_v op_vcmfb_v op_outcm_v} { dict set res $k [spice::fig $a $k] }
    dict set res tr_outcm_v [expr {([dict get $settled x1p] + [dict get $settled x1n]) / 2}]
    return $res
}

proc noise::main {argv} {
    set c [corner::from_signoff]
    if {$c eq ""} {
        if {[llength $argv] < 1} { error "usage: tclsh tcl/noise.tcl CORNER \[CODE\]" }
        set c [corner::resolve [lindex $argv 0]]
        dict set c temp 70
    }
    set code [lindex $argv 1]
    if {[info exists ::env(SIGNOFF_CORNER)] || $code eq ""} {
        set code [dict get [trim::search [trim::at_tester $c] noise] code]
    } elseif {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "the code must be an integer 0..31, not '$code'"
    }
    puts "trim_code = $code"
    puts "# estimate from kT/C and .noise in PH2 (schematic, [dict get $c name], [dict get $c vdd] V, [dict get $c temp] C)"
    set r [noise::run $c $code]
    dict for {k v} $r {
        set fmt [expr {[string match *_v $k] ? "%.4f" : "%.3f"}]
        puts "$k = [format $fmt $v]"
    }
    spice::print_cycles
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    if {[catch {noise::main $argv} err]} { puts stderr "noise: $err"; exit 1 }
}
