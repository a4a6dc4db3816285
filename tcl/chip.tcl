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
}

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
    lappend L "vclk clks 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})" "rclk clks clk 200"
    lappend L "vrst rst 0 pwl(0 {vddd} {trst} {vddd} {trst+1n} 0)"
    for {set k 0} {$k < 5} {incr k} {
        set v [expr {($code >> $k) & 1 ? "{vdd}" : "0"}]
        lappend L "vc$k code$k 0 $v"
    }
    lappend L "xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst code0 code1 code2 code3 code4 bit isldsm_core"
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

proc chip::ncycles_time {n} { variable T; return [expr {$n * $T}] }
