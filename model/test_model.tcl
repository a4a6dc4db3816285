#!/usr/bin/env tclsh
# test_model.tcl -- tests of the real-number model (tclsh model/test_model.tcl; exit status 1 if any
# fails). Each prints PASS or FAIL with its reason, then a count.
source [file join [file dirname [info script]] run.tcl]
set cases [file join $model::root tests cases model]
set scratch [file join $model::build test]
file mkdir $scratch
set passed 0
set failed 0

proc check {name ok why} {
    global passed failed
    if {$ok} { puts "PASS $name"; incr passed } else { puts "FAIL $name: $why"; incr failed }
}

# the same, with the figure beside a pass
proc check_figure {name ok why} {
    global passed failed
    if {$ok} { puts "PASS $name: $why"; incr passed } else { puts "FAIL $name: $why"; incr failed }
}

proc slurp {path} {
    set fh [open $path]
    set text [string trim [read $fh]]
    close $fh
    return $text
}

# the loop's equations, on the testbench's input
proc ideal_bits {points bin amplitude settle} {
    set x1 0.0; set x2 0.0; set bits {}
    for {set n [expr {-$settle}]} {$n < $points} {incr n} {
        set u [expr {$amplitude * sin(2.0 * 3.14159265358979323846 * $bin * $n / $points)}]
        set v [expr {$x2 >= 0 ? 1.0 : -1.0}]
        set x1n [expr {$x1 + 0.4 * ($u - $v)}]
        set x2 [expr {$x2 + 0.8 * $x1 - 0.64 * $v}]
        set x1 $x1n
        if {$n >= 0} { lappend bits [expr {$v > 0 ? 1 : 0}] }
    }
    return [join $bits \n]
}

# the model's bitstream for a parameter file ("" for none), 4096 points
proc model_bits {vvp params tag} {
    global scratch
    set out [file join $scratch $tag.txt]
    set opts [list +mode=sine +points=4096 +bin=53 +settle=256 +out=$out]
    if {$params ne ""} { lappend opts +params=$params }
    model::simulate $vvp {*}$opts
    return [slurp $out]
}

proc write_params {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

set vvp [model::compile]

# ---- ideal: every term off is the loop, bit for bit
set ideal [model_bits $vvp "" ideal]
check ideal/bits [expr {$ideal eq [ideal_bits 4096 53 0.5 256]}] "the model's bits differ from the loop's equations"
set dc [model::figures [model::simulate $vvp +mode=dc]]
check ideal/dc [expr {[dict get $dc dc_plus_mean_fs] == 0.25 && [dict get $dc dc_minus_mean_fs] == -0.25}] \
    "means [dict get $dc dc_plus_mean_fs] and [dict get $dc dc_minus_mean_fs] at +-0.25 FS"

# ---- every term switched off is the ideal loop; each term alone moves the bits
set all [slurp [file join $cases all_terms.par]]
set terms {gain1 gain2 gaintable1 gaintable2 memory1 swing1 swing2 settle1 noise_ktc noise_refresh noise_amp offset hysteresis}
set path [file join $scratch all_off.par]
write_params $path "$all\n[join [lmap t $terms {string cat "off " $t}] \n]"
check terms/all_off [expr {[model_bits $vvp $path all_off] eq $ideal}] "all_terms.par with every term off differs from the ideal loop"
foreach t $terms {
    set lines [lsearch -all -inline -regexp [split $all \n] "^(code|$t) "]
    if {$t in {swing1 swing2}} { set lines [list "$t -0.4 0.4"] }
    # a gain table moves the error beyond the gain at CM, so it is judged against that gain alone
    set base ""
    if {$t in {gaintable1 gaintable2}} {
        set base "gain[string index $t end] [dict get {1 49.6 2 44} [string index $t end]]"
        lappend lines $base
    }
    set path [file join $scratch only_$t.par]
    write_params $path [join $lines \n]
    set bits [model_bits $vvp $path only_$t]
    set against $ideal
    if {$base ne ""} {
        write_params [file join $scratch base_$t.par] $base
        set against [model_bits $vvp [file join $scratch base_$t.par] base_$t]
    }
    check terms/$t [expr {$bits ne $against && [llength [split $bits \n]] == 4096}] "$t left the bits as they were without it"
}

# ---- a flat gain table adds nothing to the gain at CM
set path [file join $scratch flat_table.par]
write_params $path "gain1 49.6\ngaintable1 -0.6 49.6\ngaintable1 0.6 49.6"
check gain/flat_table [expr {[model_bits $vvp $path flat_table] eq [model_bits $vvp [file join $scratch base_gaintable1.par] base_gaintable1]}] \
    "a flat table at the gain at CM moved the bits"

# ---- finite gain: the DC mean falls to u / (1 + 0.8 / A), 0.2315 FS at 20 dB (a swapped sign gives 0.27)
set path [file join $scratch gain20.par]
write_params $path "gain1 20"
set mean [dict get [model::figures [model::simulate $vvp +mode=dc +params=$path]] dc_plus_mean_fs]
check_figure gain/dc_leak [expr {abs($mean - 0.25 / 1.08) < 0.008}] "mean $mean FS, expected [format %.4f [expr {0.25 / 1.08}]]"

# ---- noise: 200 uV rms in band caps SNDR at 20 log10(0.1768 V / 200 uV) = 58.9 dB; 234 counted bins scatter about 0.5 dB
set path [file join $scratch noise200.par]
write_params $path "noise_amp 200"
set bits [file join $scratch noise200.txt]
model::simulate $vvp +mode=sine +out=$bits +params=$path
set sndr [dict get [model::spectrum $bits] sndr_db]
set expect [expr {20 * log10(0.5 * 0.5 / sqrt(2) / 200e-6)}]
check_figure noise/sndr [expr {abs($sndr - $expect) < 1.0}] "SNDR $sndr dB, expected [format %.2f $expect]"

# ---- parameter files that must stop the model
foreach {name message} {
    unknown_term "no term 'gainl'"
    not_a_number "'4x4' is not a number"
    extra_value "gain1 takes one value"
    missing_value "swing1 takes two values"
    settle_not_grid "settle1 holds 3 rows, not a grid of 2 starts by 2 steps"
    settle_twice "settle1 gives start"
    code_mismatch "tables are for code 17"
    off_absent "off noise_amp, a term it does not give"
    given_twice "gain1 given twice"
    table_not_rising "gaintable1 output not rising"
    table_one_row "gaintable1 needs two rows or more"
    swing_wrong_side "swing 0.200000 0.500000 V"
    pole_outside "pole 1.200000"
    fourth_value "'7' is a fourth value"
} {
    set rc [catch {model::simulate $vvp +mode=sine +points=16 +settle=0 +params=[file join $cases bad $name.par]} msg]
    check params/$name [expr {$rc && [string first $message $msg] >= 0}] "got: $msg"
}
set rc [catch {model::simulate $vvp +mode=sine +points=16 +settle=0 +params=[file join $cases bad none.par]} msg]
check params/missing [expr {$rc && [string first "no parameter file" $msg] >= 0}] "got: $msg"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
