# chip.tcl -- the whole modulator (isldsm_core) on its bench, as the architecture's bench
# conditions give it: input through 1 kOhm per side; VCM = vdd/2 and VREFP/VREFN = VCM +- 0.25 V,
# each from a source through 1 kOhm with 20 pF at the pin; CLK from a 1 ns-edge source through
# 200 Ohm; BIT loaded by 20 fF. RST is held for the first rst cycles, with the transient starting
# from the operating point that RST defines (every switched-capacitor node is then tied to a bias).
# Power counts VDDA, VDDD, the three reference sources and the clock source.

source [file join [file dirname [info script]] spice.tcl]

namespace eval chip {
    variable T 390.625e-9          ;# clock period: 2.56 MHz
    variable fs 0.5                ;# full scale, V peak differential
    # The swing budget (the design review, C2): each amplifier's 6 dB-loss swing holds its
    # integrator's peak with at least 5 % to spare. x1's peak in the mod run at most 1.19 Vpp (the
    # largest in CI, 1.157 at tt, plus 3 %) against amp1's swing of at least 1.25 Vpp; x2's at most
    # 1.23 against amp2's 1.3 (the architecture's budget at tt). The project's rows x1_peak,
    # amp1_swing_margin, x2_peak and amp2_swing hold the same numbers; the amp and mod benches
    # print their own figure against the other side's.
    variable swing_budget {x1 1.19 amp1 1.25 x2 1.23 amp2 1.3}
}
set spice::period $chip::T

# Circuit lines of the bench. code: trim code 0..31. input: {dc VDIFF} or {sine VPK_DIFF HZ}.
proc chip::circuit {code input rst} {
    variable T
    set L {}
    lappend L ".param tclk=$T trst=[expr {$rst * $T}]"
    lappend L "vdda vdda 0 {vdd}" "vddd vddd 0 {vddd}"
    lappend L "vcms vcms 0 {vdd/2}" "rcm vcms vcm 1k" "ccm vcm 0 20p"
    lappend L "vrps vrps 0 {vdd/2+0.25}" "rrp vrps vrefp 1k" "crp vrefp 0 20p"
    lappend L "vrns vrns 0 {vdd/2-0.25}" "rrn vrns vrefn 1k" "crn vrefn 0 20p"
    switch -- [lindex $input 0] {
        dc {
            set vd [lindex $input 1]
            lappend L "vinp inps 0 {vdd/2+[expr {$vd/2.0}]}" "vinn inns 0 {vdd/2-[expr {$vd/2.0}]}"
        }
        sine {
            lassign $input - a f
            lappend L "vinp inps 0 sin({vdd/2} [expr {$a/2.0}] $f {trst})"
            lappend L "vinn inns 0 sin({vdd/2} [expr {-$a/2.0}] $f {trst})"
        }
        default { error "chip: unknown input '$input'" }
    }
    lappend L "rinp inps inp 1k" "rinn inns inn 1k"
    lappend L "vclk clks 0 pulse({vddd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})" "rclk clks clk 200"
    lappend L "vrst rst 0 pwl(0 {vddd} {trst} {vddd} {trst+1n} 0)"
    for {set k 0} {$k < 5} {incr k} {
        set v [expr {($code >> $k) & 1 ? "{vdd}" : "0"}]
        lappend L "vc$k code$k 0 $v"
    }
    lappend L "xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst code0 code1 code2 code3 code4 bit isldsm_core"
    lappend L [chip::nodeset xdut.]
    lappend L "cbit bit 0 20f"
    return [join $L \n]
}

# Power lines for a window of the run (time in s): pwr_uw and its parts.
proc chip::power_meas {t0 t1} {
    set L {}
    lappend L "let p_vdda = -v(vdda)*i(vdda)" "let p_vddd = -v(vddd)*i(vddd)"
    lappend L "let p_ref = abs(v(vrps)*i(vrps)) + abs(v(vrns)*i(vrns)) + abs(v(vcms)*i(vcms))"
    lappend L "let p_clk = abs(v(clks)*i(vclk))"
    foreach p {p_vdda p_vddd p_ref p_clk} {
        lappend L "meas tran ${p}_w avg $p from=$t0 to=$t1"
    }
    lappend L "meas tran ivdda_a avg i(vdda) from=$t0 to=$t1"
    return [join $L \n]
}

# The run starts in PH1 (CLK high from t = 0; its first edge falls at T/2): with RST held, every
# switched-capacitor node then has a DC path. Started in PH2, the shorted bottom plates of Cs2x
# float at DC and the operating point fails at ss_cold and fs_cold (see the note on whole-chip
# transients). The hints below give the clock generator's cross-coupled gates the PH1 state
# (a hint, not a constraint: the solution is still ngspice's).
proc chip::nodeset {p} {
    set L {}
    foreach n {ph1 ph1d ph2b ph2db} { lappend L "v(${p}$n)={vddd}" }
    foreach n {ph1b ph1db ph2 ph2d} { lappend L "v(${p}$n)=0" }
    return ".nodeset [join $L]"
}

proc chip::ncycles_time {n} { variable T; return [expr {$n * $T}] }

# The two integrators with the loop open: isldsm_bias, isldsm_clkgen, isldsm_dac, isldsm_int1 and
# isldsm_int2 as in isldsm_core, with the comparator replaced by a bench source for BIT (and BITB)
# and the input of the first integrator from the bench, so that a bench can sweep x1 or x2. Same
# bench conditions as the whole chip. bit: a PWL list of {time level} pairs (level 0/1) or 0/1.
# input: as chip::circuit, or {pwl t0 vd0 t1 vd1 ...} (differential volts).
# first: int1 (the first integrator, fed by input) or ideal (input is x1 itself, about VCM
# through 100 Ohm, for a bench that sweeps x2 alone; int1 stays as the load of the bias core,
# the clock lines and the DAC, its input at VCM and its outputs on nodes of their own).
proc chip::openloop {code input bit rst {first int1}} {
    variable T
    set L {}
    lappend L ".param tclk=$T trst=[expr {$rst * $T}]"
    lappend L "vdda vdda 0 {vdd}" "vddd vddd 0 {vddd}"
    lappend L "vcms vcms 0 {vdd/2}" "rcm vcms vcm 1k" "ccm vcm 0 20p"
    lappend L "vrps vrps 0 {vdd/2+0.25}" "rrp vrps vrefp 1k" "crp vrefp 0 20p"
    lappend L "vrns vrns 0 {vdd/2-0.25}" "rrn vrns vrefn 1k" "crn vrefn 0 20p"
    switch -- [lindex $input 0] {
        dc {
            set vd [lindex $input 1]
            lappend L "vinp inps 0 {vdd/2+[expr {$vd/2.0}]}" "vinn inns 0 {vdd/2-[expr {$vd/2.0}]}"
        }
        pwl {
            set pp {}; set pn {}
            foreach {t vd} [lrange $input 1 end] {
                lappend pp $t "{vdd/2+[expr {$vd/2.0}]}"
                lappend pn $t "{vdd/2-[expr {$vd/2.0}]}"
            }
            lappend L "vinp inps 0 pwl([join $pp])" "vinn inns 0 pwl([join $pn])"
        }
        default { error "chip: unknown input '$input'" }
    }
    if {$first eq "ideal"} {
        lappend L "rinp inps x1p 100" "rinn inns x1n 100" "rinpu vcms inp 1k" "rinnu vcms inn 1k"
    } elseif {$first eq "int1"} {
        lappend L "rinp inps inp 1k" "rinn inns inn 1k"
    } else {
        error "chip: unknown first stage '$first'"
    }
    lappend L "vclk clks 0 pulse({vddd} 0 {tclk/2} 1n 1n {tclk/2-1n} {tclk})" "rclk clks clk 200"
    lappend L "vrst rst 0 pwl(0 {vddd} {trst} {vddd} {trst+1n} 0)"
    if {[llength $bit] == 1} {
        set b [expr {$bit ? "{vddd}" : "0"}]
        set bb [expr {$bit ? "0" : "{vddd}"}]
        lappend L "vbit bits 0 $b" "vbitb bitbs 0 $bb"
    } else {
        set pp {}; set pn {}
        foreach {t b} $bit {
            lappend pp $t [expr {$b ? "{vddd}" : "0"}]
            lappend pn $t [expr {$b ? "0" : "{vddd}"}]
        }
        lappend L "vbit bits 0 pwl([join $pp])" "vbitb bitbs 0 pwl([join $pn])"
    }
    lappend L "rbit bits bit 1k" "rbitb bitbs bitb 1k"
    for {set k 0} {$k < 5} {incr k} {
        set v [expr {($code >> $k) & 1 ? "{vdd}" : "0"}]
        lappend L "vc$k code$k 0 $v"
    }
    lappend L "xbias ib1 ib2 ib3 vdda 0 isldsm_bias"
    lappend L "xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckc vddd 0 isldsm_clkgen"
    set o1 [expr {$first eq "int1" ? "x1p x1n" : "x1p_u x1n_u"}]
    lappend L "xi1 inp inn $o1 vcm vrefp vrefn ib1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ea eab eb ebb rst code0 code1 code2 code3 code4 vdda vddd 0 isldsm_int1"
    lappend L "xi2 x1p x1n x2p x2n vcm vrefp vrefn ib2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ea eab eb ebb rst code0 code1 code2 code3 code4 vdda vddd 0 isldsm_int2"
    lappend L "xdac bit bitb ph2d ph2db ea eab eb ebb vddd 0 isldsm_dac"
    lappend L [chip::nodeset ""]
    # the comparator's load on x2 and on the preamp's bias: a comparator on x2 with its clock held low
    lappend L "xcmp x2p x2n 0 ib3 bitc bitcb vdda vddd 0 isldsm_comp"
    lappend L "cwx1p x1p 0 10f" "cwx1n x1n 0 10f" "cwx2p x2p 0 10f" "cwx2n x2n 0 10f"
    return [join $L \n]
}
