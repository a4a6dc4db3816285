# isldsm_amp1 in Magic with the kit's device generators; layout/flow.sh runs it in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc isldsm_amp1.tcl
# metals: m1 in devices, m2 up and down, m3 tracks along x, m4 risers, m5 and topmetal1 the capacitors
drc off
crashbackups stop
cellname create isldsm_amp1
load isldsm_amp1
box values 0 0 0 0

# ---- drawing

proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}
proc via {layer x y} {rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
# from metal a up to metal b, with min-area patches on the metals between
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        via via$m $x $y
        if {$m > $a} {rect m$m [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]}
    }
}

# ---- devices from the kit's generators

proc gen {kind args} {
    set p [magic::gencell_defaults $kind sg13g2 [dict create {*}$args]]
    set cell ${kind}_[magic::get_gencell_hash $p]
    if {[cellname list exists $cell] == 0} {magic::gencell_makecell sg13g2::$kind {*}$args}
    return $cell
}
proc place {cell name x y {turn 0}} {
    box position [g $x] [g $y]
    getcell $cell $turn child 0 0 parent [g $x] [g $y]
    identify $name
}
# y is the centre of the active area; gates n, s or ns: where the gate contacts are
proc mos {name type w l nf x y {gates ns}} {
    set t [expr {[string first n $gates] >= 0}]
    set b [expr {[string first s $gates] >= 0}]
    place [gen sg13_lv_$type w $w l $l nf $nf guard 0 topc $t botc $b viasrc 0 viadrn 0 viagate 0 doports 0] \
        $name $x [expr {$y + 0.095 * ($t - $b)}]
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf]
}
proc dv {name key} {dict get $::dev($name) $key}
proc sx {name k} {expr {[dv $name x] + ($k - [dv $name nf] / 2.0) * ([dv $name l] + 0.38)}}
proc fx {name j} {expr {[dv $name x] + ($j + 0.5 - [dv $name nf] / 2.0) * ([dv $name l] + 0.38)}}
proc gy {name {side n}} {expr {[dv $name y] + ($side eq "n" ? 1 : -1) * ([dv $name w] / 2.0 + 0.29)}}

# single finger, drain, gate and source tied by metal1 to the ring on its outer side
proc dummy {name type w l x y ringx} {
    mos $name $type $w $l 1 $x $y n
    set out [expr {$ringx < $x ? 0 : 1}]
    set so [sx $name $out]
    hwire m1 $y $ringx [sx $name [expr {1 - $out}]] 0.26
    set d [expr {$out ? 1 : -1}]
    rect m1 [expr {$so + 0.13 * $d}] [expr {$y + $w / 2.0 - 0.3}] [expr {$so - 0.35 * $d}] [expr {$y + $w / 2.0 + 0.3}]
}
# strip k joined to the top gate contact of finger j
proc diode {name k j} {
    set y [expr {[dv $name y] + [dv $name w] / 2.0}]
    set xs [sx $name $k]
    set xg [expr {[fx $name $j] + ($xs < [fx $name $j] ? -0.1 : 0.1)}]
    rect m1 [expr {$xs + ($xs < $xg ? -0.13 : 0.13)}] [expr {$y - 0.3}] $xg [expr {$y + 0.3}]
}
# rhigh along x, segments in series by metal1, both ends on the side w or e of the given x
proc res {name l nx side x y} {
    set cx [expr {$side eq "w" ? $x + $l / 2.0 + 0.28 : $x - $l / 2.0 - 0.28}]
    place [gen rhigh w 0.5 l $l nx $nx bar 0 guard 1 vias 0 doports 0] $name $cx $y 90
    set ::dev($name) [dict create x $cx y $y l $l nx $nx]
    set hx [expr {$l / 2.0 + 0.28}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set end [expr {($i % 2 == 0) == ($side eq "w") ? 1 : -1}]
        vwire m1 [expr {$cx + $end * $hx}] [ry $name $i] [ry $name [expr {$i + 1}]]
    }
}
proc ry {name i} {expr {[dv $name y] + ([dv $name nx] - 1) / 2.0 * 0.98 - $i * 0.98}}
proc rx {name side} {expr {[dv $name x] + ($side eq "w" ? -1 : 1) * ([dv $name l] / 2.0 + 0.28)}}
# guard ring on its centre line (kit generator); an n ring gets its well
proc ring {type x1 y1 x2 y2} {
    set gw [g [expr {$x2 - $x1}]]
    set gh [g [expr {$y2 - $y1}]]
    set cell ring_${type}_[string map {. p} ${gw}x$gh]
    if {[cellname list exists $cell] == 0} {
        set p [expr {$type eq "p" ? {plus_diff_type psd plus_contact_type psc sub_type psub}
                                  : {plus_diff_type nsd plus_contact_type nsc sub_type nwell}}]
        cellname create $cell
        pushstack $cell
        box values 0 0 0 0
        sg13g2::guard_ring $gw $gh [dict merge $sg13g2::ruleset $p]
        popstack
    }
    place $cell ring[incr ::rings] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    if {$type eq "n"} {rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]}
}
# tap strip along x (kit contact generator)
proc tap {type x1 x2 y} {
    box values [g [expr {($x1 + $x2) / 2.0}]] [g $y] [g [expr {($x1 + $x2) / 2.0}]] [g $y]
    if {$type eq "p"} {
        sg13g2::draw_contact [expr {$x2 - $x1}] 0 0.07 0.05 0.16 psd psc m1 horz
    } else {
        sg13g2::draw_contact [expr {$x2 - $x1}] 0 0.07 0.05 0.16 nsd nsc m1 horz
    }
}

# ---- contacts and tracks

proc spad {name k y} {via via1 [sx $name $k] $y}
proc sbus {name y ks args} {
    set xs $args
    foreach k $ks {spad $name $k $y; lappend xs [sx $name $k]}
    set xs [lsort -real $xs]
    hwire m2 $y [lindex $xs 0] [lindex $xs end]
}
proc gpad {name j {side n}} {via via1 [fx $name $j] [gy $name $side]}
proc gbus {name js {side n} {dy 0}} {
    set y [gy $name $side]
    set xs {}
    foreach j $js {
        gpad $name $j $side
        if {$dy != 0} {vwire m2 [fx $name $j] $y [expr {$y + $dy}]}
        lappend xs [fx $name $j]
    }
    set xs [lsort -real $xs]
    hwire m2 [expr {$y + $dy}] [lindex $xs 0] [lindex $xs end]
}
# pins below a track reach it on metal2, pins above on metal4
proc stub {x y net} {
    vwire m2 $x $y $::track($net)
    via via2 $x $::track($net)
    lappend ::span($net) $x
}
proc riser {x y net} {
    vwire m4 $x $y $::track($net)
    via via3 $x $::track($net)
    lappend ::span($net) $x
}
proc tracks {} {
    foreach net [array names ::span] {
        set xs [lsort -real $::span($net)]
        hwire m3 $::track($net) [lindex $xs 0] [lindex $xs end]
    }
}

# ---- blocks

# tail: base (b) and binary units (0-4) interleaved about the centre, dummies (d), the replica
# inverter's NMOS MB (gate and drain at vbn); the replica mirrors of vbp and vpg (mr) beside it
set tail_gates {d 3 4 b 4 2 b 4 3 4 b 2 4 3 4 b 3 4 b 4 1 0 b 1 4 b 4 3 b 4 3 4 2 b 4 3 4 b 2 4 b 4 3 d MB MB d}
proc tail_strip {k} {
    set n [llength $::tail_gates]
    if {$k == $n - 2} {return vbn}
    if {$k >= 2 && $k <= $n - 5 && $k % 2 == 0} {return vt}
    return VSS
}
proc tail {x y} {
    set nf [llength $::tail_gates]
    mos mt nmos 2 2 $nf $x $y n
    mos mr nmos 2 2 2 [expr {[sx mt $nf] + 3.5}] $y n
    set ::ring(tail) [list [expr {[sx mt 0] - 1.0}] [expr {$y - 1.9}] [expr {[sx mr 2] + 1.0}] [expr {$y + 1.9}]]
    ring p {*}$::ring(tail)
    set i 0
    foreach net {vbn g0 g1 g2 g3 g4} {set ::track($net) [expr {$y + 2.74 + 0.6 * $i}]; incr i}
    # the IBIAS pin runs below them, from the left edge to the replica inverter's PMOS
    set ::track(IBIAS) [expr {$y + 2.14}]
}

# the replica inverter's PMOS (MBP, 2 fingers of 3.2u/2u) in its own well, which is its source
# (IBIAS), as the input PMOS pair's well is theirs; above the tail row's right half, 12 um left of
# MB, gates below: finger 1's gate pad over tail strip 40 and the ring's IBIAS stub over strip 39,
# midway between the tail's gate stubs
proc replica_p {y} {
    set x [expr {[sx mt 40] - 1.19}]
    mos mbp pmos 3.2 2 2 $x [expr {$y + 2.6}] s
    set ::ring(mbp) [list [expr {[sx mbp 0] - 1.0}] $y [expr {[sx mbp 2] + 1.0}] [expr {$y + 5.2}]]
    ring n {*}$::ring(mbp)
}

# trim code: per bit an inverter (ni, pi) and the gate switches of its tail group (ns: vbn or VSS),
# then the reset inverter, in a row between VSS and VDDA tap strips
proc code {x y} {
    set ::ycn [expr {$y + 0.9}]
    set ::ycp [expr {$::ycn + 2.2}]
    set ::code [list [expr {$x - 1.0}] $y [expr {$x + 27.5}] [expr {$::ycp + 0.9}]]
    tap p [expr {$x - 1.0}] [expr {$x + 27.5}] $y
    tap n [expr {$x - 1.0}] [expr {$x + 27.5}] [expr {$::ycp + 0.9}]
    rect nwell [expr {$x - 1.6}] [expr {$::ycp - 0.9}] [expr {$x + 28.1}] [expr {$::ycp + 1.5}]
    for {set k 0} {$k < 6} {incr k} {
        set xi [expr {$x + 4.6 * $k}]
        mos ni$k nmos 0.5 0.13 1 $xi $::ycn n
        mos pi$k pmos 0.5 0.13 1 $xi $::ycp s
        if {$k < 5} {mos ns$k nmos 0.5 0.5 2 [expr {$xi + 2.2}] $::ycn n}
    }
}

# input pair ABBA (INP outer) and the cascodes side by side, dummies at both ends
proc core_n {x y} {
    mos mn nmos 5 2 4 $x $y n
    mos mcp nmos 5 0.5 2 [expr {$x - 2.5}] [expr {$y + 7.0}] s
    mos mcn nmos 5 0.5 2 [expr {$x + 2.5}] [expr {$y + 7.0}] s
    set ::ring(core_n) [list [expr {$x - 9.5}] [expr {$y - 3.6}] [expr {$x + 9.5}] [expr {$y + 10.6}]]
    lassign $::ring(core_n) rl - rr
    dummy dnl nmos 5 2 [expr {$x - 6.97}] $y $rl
    dummy dnr nmos 5 2 [expr {$x + 6.97}] $y $rr
    dummy dcl nmos 5 0.5 [expr {$x - 5.3}] [expr {$y + 7.0}] $rl
    dummy dcr nmos 5 0.5 [expr {$x + 5.3}] [expr {$y + 7.0}] $rr
    ring p {*}$::ring(core_n)
}
# pmos pair ABBA with dummies in its own well (vs); the source pmos above in a VDDA well
proc core_p {x y} {
    mos mp pmos 8 2 4 $x $y s
    set ::ring(core_p) [list [expr {$x - 9.5}] [expr {$y - 5.2}] [expr {$x + 9.5}] [expr {$y + 5.2}]]
    lassign $::ring(core_p) rl - rr
    dummy dpl pmos 8 2 [expr {$x - 6.97}] $y $rl
    dummy dpr pmos 8 2 [expr {$x + 6.97}] $y $rr
    ring n {*}$::ring(core_p)
    mos mps pmos 5 1 8 $x [expr {$y + 12.5}] n
    set ::ring(source) [list $rl [expr {$y + 8.8}] $rr [expr {$y + 16.2}]]
    ring n {*}$::ring(source)
}

# replicas: vcasn (nc) and vicm (nn) diodes, the vbp pmos pair with the vicm source (pi, pr),
# the vpg diode in its own well (pg); their resistors above
proc replicas {y} {
    mos nc nmos 1.5 0.5 1 14.5 $y n
    mos nn nmos 1.5 2 1 17.5 $y n
    set ::ring(repl_n) [list 12.9 [expr {$y - 2.0}] 19.7 [expr {$y + 2.0}]]
    ring p {*}$::ring(repl_n)
    mos pi pmos 2 1 1 48.0 $y n
    mos pr pmos 2 1 2 51.5 $y n
    set ::ring(repl_p) [list 46.1 [expr {$y - 2.0}] 54.9 [expr {$y + 2.0}]]
    ring n {*}$::ring(repl_p)
    mos pg pmos 2 2 1 [expr {[sx mr 2] - 1.19}] $y n
    ring n [expr {[sx pg 0] - 0.83}] [expr {$y - 2.0}] [expr {[sx pg 1] + 0.93}] [expr {$y + 2.0}]
    res rc 42.5 4 w [sx nc 1] [expr {$y + 7.0}]
    res rt 38.5 2 w [sx nc 1] [expr {$y + 11.4}]
    res rg 46 2 e [sx pg 0] [expr {$y + 15.0}]
}

# mim capacitors, P side mirrored to N side about the centre line, tops aligned:
# name, top plate, bottom plate, side (um), x. Neighbouring bottom plates (metal5, 0.6 um beyond the
# MIM) stand 0.6 um apart: beside a plate wider than 10 um over a run of more than 10 um the kit asks
# that much (M5.f), which its KLayout deck does not report here. The refresh capacitor (clr, 12 um
# since its refresh moved to PH2) stands 5.15 um (top plates) from the CMFB's switched capacitor (cr),
# whose plates swing between VCM and x1 each phase: at 1.75 um they coupled 0.4-0.7 fF into the
# refresh plates and moved the summing node (see the note on the summing-node coupling).
set capacitors {
    clsp INP gpp 15 -13.2    clsn INN gpn 15 13.2
    ccp OUTP vcmfb 10 -27.5  ccn OUTN vcmfb 10 27.5
    clrp lrap lrbp 12 -40.3   clrn lran lrbn 12 40.3
    crp crap crbp 4.5 -53.3  crn cran crbn 4.5 53.3
}
proc caps {top} {
    foreach {name t b size x} $::capacitors {
        set y [expr {$top - $size / 2.0 - 0.6}]
        place [gen cap_cmim w $size l $size doports 0] $name $x $y
        set ::dev($name) [dict create x $x y $y w $size]
    }
}

# switch bank: a group is one nmos and one pmos with shared diffusion; strips left to right, then the
# nmos gates (the pmos take the complements)
set switches {
    cmp2 -40 {vbp vcmfb crbp vbp} {RST PH1 PH2}
    cmp1 -36 {OUTP crap VCM} {PH1 PH2}
    lsp2 -24 {vpg gpp lrbp vpg} {RST PH2 PH1}
    lsp1 -20 {INP lrap VICM} {PH2 PH1}
    lsn1 20 {VICM lran INN} {PH1 PH2}
    lsn2 24 {vpg lrbn gpn vpg} {PH1 PH2 RST}
    cmn1 36 {VCM cran OUTN} {PH2 PH1}
    cmn2 40 {vbp crbn vcmfb} {PH2 PH1}
}
set hub_tracks {VCM {OUTP OUTN} {crap cran} {crbp crbn} vcmfb vbp vpg {gpp gpn} {lrbp lrbn} {lrap lran} {INP INN} VICM}
set complement {PH1 PH1B PH2 PH2B RST rst_b}
proc hub {x1 x2 y} {
    set ::yh $y
    set ::yn [expr {$y + 3.3}]
    set ::yp [expr {$::yn + 8.6}]
    set ::yt [expr {$::yp + 3.3}]
    tap p $x1 $x2 $y
    tap n $x1 $x2 $::yt
    rect nwell [expr {$x1 - 0.6}] [expr {$::yp - 0.9}] [expr {$x2 + 0.6}] [expr {$::yt + 0.6}]
    foreach {name x strips gates} $::switches {
        mos ${name}n nmos 0.5 0.13 [llength $gates] $x $::yn s
        mos ${name}p pmos 0.5 0.13 [llength $gates] $x $::yp n
    }
    set i 0
    foreach net {PH1 PH2 RST} {set ::track($net) [expr {$y + 0.9 + 0.6 * $i}]; incr i}
    set i 0
    foreach net {PH1B PH2B rst_b} {set ::track($net) [expr {$::yp + 1.3 + 0.6 * $i}]; incr i}
    set i 0
    foreach pair $::hub_tracks {
        foreach net $pair {set ::track($net) [expr {$::yn + 1.0 + 0.6 * $i}]}
        incr i
    }
}

# ---- routing

proc route_tail {} {
    set y [dv mt y]
    set nf [dv mt nf]
    lassign $::ring(tail) rl - rr rt
    set vss [expr {$y - 0.45}]
    set up [expr {$y + 0.45}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [tail_strip $k]
        via via1 [sx mt $k] [expr {$net eq "VSS" ? $vss : $up}]
        if {$net eq "vbn"} {stub [sx mt $k] $up vbn}
    }
    hwire m2 $vss $rl $rr
    via via1 $rl $vss
    via via1 $rr $vss
    hwire m2 $up [sx mt 2] [sx mt [expr {$nf - 5}]]
    set j 0
    foreach gate $::tail_gates {
        set x [fx mt $j]
        via via1 $x [gy mt]
        switch $gate {
            d {vwire m2 $x [gy mt] $rt; via via1 $x $rt}
            b - MB {stub $x [gy mt] vbn}
            default {stub $x [gy mt] g$gate}
        }
        incr j
    }
    via via1 [sx mr 1] $vss
    foreach j {0 1} {gpad mr $j; stub [fx mr $j] [gy mr] vbn}
}

# replica PMOS: gates joined below and tied to the drain (strip 1), down to the vbn track; sources
# up to the ring, the ring down to the IBIAS track
proc route_replica_p {} {
    set yb [expr {[dv mbp y] - [dv mbp w] / 2.0}]
    set gs [gy mbp s]
    rect m1 [fx mbp 0] [expr {$gs - 0.08}] [fx mbp 1] [expr {$gs + 0.08}]
    rect m1 [expr {[fx mbp 0] + 0.1}] [expr {$yb - 0.3}] [expr {[fx mbp 1] - 0.1}] [expr {$yb + 0.3}]
    gpad mbp 1 s
    stub [fx mbp 1] $gs vbn
    lassign $::ring(mbp) - rb - rt
    foreach k {0 2} {vwire m1 [sx mbp $k] [dv mbp y] $rt 0.26}
    set x [sx mt 39]
    via via1 $x $rb
    stub $x $rb IBIAS
}

proc inverter {k} {
    set yn $::ycn
    set yp $::ycp
    vwire m1 [sx ni$k 0] $yn [expr {$yn - 0.9}] 0.26
    vwire m1 [sx pi$k 0] $yp [expr {$yp + 0.9}] 0.26
    vwire m1 [fx ni$k 0] [gy ni$k] [gy pi$k s] 0.26
    spad ni$k 1 $yn
    spad pi$k 1 $yp
    vwire m2 [sx ni$k 1] $yn $yp
}
proc route_code {} {
    set yn $::ycn
    for {set k 0} {$k < 5} {incr k} {
        inverter $k
        vwire m1 [sx ns$k 2] $yn [expr {$yn - 0.9}] 0.26
        hwire m1 [gy ns$k] [fx ni$k 0] [fx ns$k 0]
        hwire m2 [expr {$yn + 1.1}] [sx ni$k 1] [fx ns$k 1]
        vwire m2 [fx ns$k 1] [expr {$yn + 1.1}] [gy ns$k]
        gpad ns$k 1
        foreach s {0 1} net [list vbn g$k] {
            set xs [sx ns$k $s]
            spad ns$k $s $yn
            vwire m2 $xs $yn [expr {$yn - 0.6}]
            stack $xs [expr {$yn - 0.6}] 2 4
            riser $xs [expr {$yn - 0.6}] $net
        }
        set ::label(CODE$k) [list m1 [fx ni$k 0] [expr {($yn + $::ycp) / 2.0}]]
    }
    # reset inverter: RST in on metal1 to the left, rst_b out on metal2; both up the left edge
    inverter 5
    set x [expr {[fx ni5 0] - 1.0}]
    hwire m1 [gy ni5] [fx ni5 0] $x
    stack $x [gy ni5] 1 3
    hwire m3 [gy ni5] $x [lindex $::edge 0]
    via via3 [lindex $::edge 0] [gy ni5]
    riser [lindex $::edge 0] [gy ni5] RST
    set y [expr {$yn + 1.8}]
    via via2 [sx ni5 1] $y
    hwire m3 $y [sx ni5 1] [lindex $::edge 1]
    via via3 [lindex $::edge 1] $y
    riser [lindex $::edge 1] $y rst_b
}

proc route_core {} {
    set y [dv mn y]
    set yc [dv mcp y]
    set yp [dv mp y]
    set ys [dv mps y]
    # input pair: dnn outer strips, vt (down to the tail), dnp centre; INN inner gates, INP outer
    sbus mn [expr {$y - 1.5}] {1 3}
    vwire m2 [sx mt 24] [expr {[dv mt y] + 0.45}] [expr {$y - 1.5}]
    spad mn 2 $y
    sbus mn [expr {$y + 1.5}] {0 4}
    gbus mn {1 2}
    gbus mn {0 3} n 0.6
    # cascodes: sources outer, drain centre, vcasn gates from below
    sbus mcp [expr {$yc - 1.5}] {0 2} [sx mn 0]
    sbus mcn [expr {$yc - 1.5}] {0 2} [sx mn 2]
    vwire m2 [sx mn 0] [expr {$y + 1.5}] [expr {$yc - 1.5}]
    vwire m2 [sx mn 2] $y [expr {$y + 0.6}]
    via via2 [sx mn 2] [expr {$y + 0.6}]
    vwire m3 [sx mn 2] [expr {$y + 0.6}] [expr {$yc - 1.5}]
    via via2 [sx mn 2] [expr {$yc - 1.5}]
    gbus mcp {0 1} s
    gbus mcn {0 1} s
    hwire m2 [gy mcp s] [fx mcp 0] [fx mcn 1]
    # cascode drains up to the pmos pair: OUTN to its outer strips, OUTP to the centre strip
    foreach m {mcp mcn} {
        spad $m 1 [expr {$yc + 1.5}]
        vwire m2 [sx $m 1] [expr {$yc + 1.5}] [expr {$yc + 2.1}]
        via via2 [sx $m 1] [expr {$yc + 2.1}]
    }
    sbus mp [expr {$yp - 2.5}] {0 4}
    vwire m3 [sx mcp 1] [expr {$yc + 2.1}] [expr {$yp - 2.5}]
    via via2 [sx mcp 1] [expr {$yp - 2.5}]
    spad mp 2 [expr {$yp - 1.0}]
    vwire m2 [sx mp 2] [expr {$yp - 1.0}] [expr {$yp - 0.4}]
    via via2 [sx mp 2] [expr {$yp - 0.4}]
    vwire m3 [sx mcn 1] [expr {$yc + 2.1}] [expr {$yp - 0.4}]
    hwire m3 [expr {$yp - 0.4}] -3.0 [sx mcn 1]
    # pmos pair gates from below: gpn inner, gpp outer
    gbus mp {1 2} s
    gbus mp {0 3} s -0.6
    # vs: pair sources, source pmos drains and the pair's well ring; VDDA to the source well ring
    lassign $::ring(core_p) rl - rr
    sbus mp [expr {$yp + 2.5}] {1 3} $rl $rr
    via via1 $rl [expr {$yp + 2.5}]
    via via1 $rr [expr {$yp + 2.5}]
    sbus mps [expr {$ys - 1.2}] {1 3 5 7}
    foreach k {1 3} {vwire m2 [sx mp $k] [expr {$yp + 2.5}] [expr {$ys - 1.2}]}
    sbus mps [expr {$ys + 1.2}] {0 2 4 6 8} $rl $rr
    via via1 $rl [expr {$ys + 1.2}]
    via via1 $rr [expr {$ys + 1.2}]
    gbus mps {0 1 2 3 4 5 6 7}
    # risers to the switch bank: x, y, metal of the pin
    set ::spine(INP) [list -0.6 [expr {[gy mn] + 0.6}] 2]
    set ::spine(INN) [list 0.6 [gy mn] 2]
    set ::spine(gpp) [list -1.8 [expr {[gy mp s] - 0.6}] 2]
    set ::spine(gpn) [list 1.19 [gy mp s] 2]
    set ::spine(OUTP) [list -3.0 [expr {$yp - 0.4}] 3]
    set ::spine(OUTN) [list 4.0 [expr {$yp - 2.5}] 2]
    set ::spine(vcmfb) [list [fx mps 5] [gy mps] 2]
}

proc route_replicas {} {
    set y [dv nc y]
    set yb [expr {$y + 2.5}]
    set yv [expr {$y + 3.9}]
    diode nc 0 0
    diode nn 1 0
    diode pr 2 1
    diode pg 1 0
    rect m1 [fx pr 0] [expr {[gy pr] - 0.08}] [fx pr 1] [expr {[gy pr] + 0.08}]
    # vcasn on metal3 from nc and pr to the cascode gates
    spad nc 0 $y
    vwire m2 [sx nc 0] $y $yv
    via via2 [sx nc 0] $yv
    stack [sx pr 0] $y 1 3
    vwire m3 [sx pr 0] $y $yv
    set xc [expr {[lindex $::ring(core_n) 2] + 2.0}]
    hwire m3 $yv $xc [sx pr 0]
    via via2 $xc $yv
    vwire m2 $xc $yv [gy mcp s]
    hwire m2 [gy mcp s] [fx mcn 1] $xc
    # VICM: nn, pi; vbp: pi and pr gates, the mirror in the tail row; vpg: pg and its mirror
    spad nn 1 $y
    vwire m2 [sx nn 1] $y $yb
    spad pi 0 $y
    vwire m2 [sx pi 0] $y $yb
    hwire m2 $yb [sx nn 1] [sx pi 0]
    gpad pi 0
    vwire m2 [fx pi 0] [gy pi] $yb
    gpad pr 1
    vwire m2 [fx pr 1] [gy pr] $yb
    hwire m2 $yb [fx pi 0] [sx mr 0]
    foreach k {0 2} {
        spad mr $k [expr {[dv mr y] + 0.45}]
        vwire m2 [sx mr $k] [expr {[dv mr y] + 0.45}] $yb
    }
    gpad pg 0
    vwire m2 [fx pg 0] [gy pg] $yb
    hwire m2 $yb [fx pg 0] [sx mr 2]
    # pmos sources to their rings
    foreach {m k} {pi 1 pr 1 pg 0} {vwire m1 [sx $m $k] $y [expr {$y - 2.0}] 0.26}
    # vcs, vtr and vsr to the resistors; the far ends of rc and rt to their rings
    spad nc 1 $y
    vwire m2 [sx nc 1] $y [ry rc 0]
    via via1 [sx nc 1] [ry rc 0]
    spad nn 0 $y
    vwire m2 [sx nn 0] $y [ry rt 0]
    hwire m2 [ry rt 0] [sx nc 1] [sx nn 0]
    via via1 [sx nc 1] [ry rt 0]
    foreach {r i} {rc 3 rt 1} {hwire m1 [ry $r $i] [expr {[sx nc 1] - 0.8}] [sx nc 1]}
    spad pg 0 $y
    vwire m2 [sx pg 0] $y [ry rg 1]
    via via1 [sx pg 0] [ry rg 1]
    set ::spine(VICM) [list 43.0 $yb 2]
    set ::spine(vbp) [list 56.2 $yb 2]
    set ::spine(vpg) [list 61.2 $yb 2]
}

# bottom plate straight down to metal4; top plate out on topmetal1 to an island of metal5
proc route_caps {} {
    foreach {name t b size x} $::capacitors {
        set top [expr {[dv $name y] + $size / 2.0 + 0.6}]
        set xb [expr {$x + ($x < 0 ? -1.5 : 1.5)}]
        via via4 $xb [expr {$top - 0.6}]
        riser $xb [expr {$top - 0.6}] $b
        rect m6 [expr {$x - 0.82}] [expr {$top - 1.2}] [expr {$x + 0.82}] [expr {$top + 1.7}]
        rect via5 [expr {$x - 0.31}] [expr {$top + 0.59}] [expr {$x + 0.31}] [expr {$top + 1.21}]
        via via4 $x [expr {$top + 0.9}]
        riser $x [expr {$top + 0.9}] $t
    }
}

proc route_hub {} {
    foreach {name x strips gates} $::switches {
        set k 0
        foreach net $strips {
            set xs [sx ${name}n $k]
            vwire m1 $xs $::yn $::yp 0.26
            via via1 $xs [expr {$::track($net) - 0.45}]
            stub $xs [expr {$::track($net) - 0.45}] $net
            incr k
        }
        set j 0
        foreach net $gates {
            gpad ${name}n $j s
            stub [fx ${name}n $j] [gy ${name}n s] $net
            gpad ${name}p $j n
            stub [fx ${name}p $j] [gy ${name}p n] [dict get $::complement $net]
            incr j
        }
    }
    foreach net [array names ::spine] {
        lassign $::spine($net) x y m
        stack $x $y $m 4
        riser $x $y $net
    }
}

# supplies: metal4 spines at both edges, straps from every ring and tap strip
proc strap {m x1 y x2} {
    hwire m$m $y $x1 $x2
    stack $x2 $y $m 4
    if {$m > 1} {stack $x1 $y 1 $m}
}
proc route_power {} {
    lassign $::vss vl vr
    lassign $::vdd dl dr
    lassign $::ring(tail) tl - tr
    lassign $::code cl cb - ct
    strap 1 $tl -0.45 $vl
    strap 1 $tr -0.45 $vr
    strap 1 $cl $cb $vl
    strap 3 [lindex $::ring(core_n) 0] 17.0 $vl
    hwire m1 [dv nc y] [lindex $::ring(core_n) 2] [lindex $::ring(repl_n) 0]
    foreach r {rc rt} {strap 1 [expr {[rx $r e] + 0.71}] [dv $r y] $vr}
    strap 1 [expr {[rx rg e] + 0.71}] [expr {[dv rg y] - 0.6}] $vr
    foreach x [list $vl $vr] {stack $x $::yh 1 4; vwire m4 $x -0.45 $::yh}
    strap 1 $cl $ct $dl
    strap 3 [lindex $::ring(source) 0] 41.5 $dl
    strap 3 [lindex $::ring(repl_p) 2] [dv nc y] $dr
    via via1 [rx rg e] [ry rg 0]
    hwire m2 [ry rg 0] [rx rg e] $dr
    stack $dr [ry rg 0] 2 4
    foreach x [list $dl $dr] {stack $x $::yt 1 4}
    vwire m4 $dl $ct $::yt
    vwire m4 $dr [dv nc y] $::yt
}

# ports: tracks run out to the edges and carry the labels
proc ports {x1 x2} {
    foreach net {INP OUTP VCM PH1 PH2 RST PH1B PH2B IBIAS} {
        lappend ::span($net) $x1
        set ::label($net) [list m3 $x1 $::track($net)]
    }
    foreach net {INN OUTN VICM} {
        lappend ::span($net) $x2
        set ::label($net) [list m3 $x2 $::track($net)]
    }
    # VICM and VCM run the whole width: the VICM track lies between INP or INN and the clock
    # complements above, and a VICM track that stopped at the P side's last switch left INP 0.6 fF
    # to PH1B along its way to the left edge, against 0.02 fF for INN (see the note on the
    # summing-node coupling); VCM beside OUTP and OUTN likewise
    lappend ::span(VICM) $x1
    lappend ::span(VCM) $x2
    set ::label(VSS) [list m4 [lindex $::vss 0] 20]
    set ::label(VDDA) [list m4 [lindex $::vdd 0] 20]
    foreach net [array names ::label] {
        lassign $::label($net) m x y
        box values [g $x] [g $y] [g $x] [g $y]
        label $net c $m
        port make
    }
}

# ---- placement, bottom to top

set vss {-59.0 64.8}
set vdd {-59.8 65.6}
set edge {-56.6 -57.3}
tail 0 0
code -54 6.9
core_n 0 10.5
core_p 0 29.0
replicas 8.5
replica_p 6.34
caps 42.7
hub -60.3 66.1 47.0

route_tail
route_code
route_core
route_replicas
route_replica_p
route_caps
route_hub
route_power
ports -60.3 66.1
tracks

select top cell
gds write isldsm_amp1_magic.gds
quit -noprompt
