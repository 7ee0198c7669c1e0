source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts netlist.tcl]
set model_script [file join [file dirname [info script]] .. scripts model.tcl]
set model_cases [file join [file dirname [info script]] cases]
tcltest::makeDirectory model_run

# sense node of 10 fF at 1.8 V rising by 2 fF/V of depth, follower gain 0.8 + 0.2 * depth
proc sense_levels {} {
    set levels {}
    set capacitances {}
    set gains {}
    foreach depth {0 0.05 0.1 0.15 0.2 0.25 0.3} {
        lappend levels [expr {1.8 - $depth}]
        lappend capacitances [expr {10e-15 + 2e-15 * $depth}]
        lappend gains [expr {0.8 + 0.2 * $depth}]
    }
    return [list $levels $capacitances $gains]
}

tcltest::test model-sense-1 {10 fF at the reset level, 2 fF/V, gain 0.82 averaged to 0.2 V} -body {
    lassign [sense_levels] levels capacitances gains
    set fit [::plucol::measure::sense_node $levels $capacitances $gains 0.2]
    list [format %.4g [expr {1e15 * [dict get $fit c0]}]] [format %.4g [expr {1e15 * [dict get $fit slope]}]] \
        [format %.4g [dict get $fit follower]]
} -result {10 2 0.82}

tcltest::test model-sense-2 {levels that rise fail} -body {
    lassign [sense_levels] levels capacitances gains
    ::plucol::measure::sense_node [lreverse $levels] $capacitances $gains 0.2
} -returnCodes error -match glob -result {the photodiode levels must fall*}

tcltest::test model-sense-3 {a garbled or missing capacitance fails} -body {
    lassign [sense_levels] levels capacitances gains
    list [catch {::plucol::measure::sense_node $levels [lreplace $capacitances 2 2 nan(x)] $gains 0.2}] \
        [catch {::plucol::measure::sense_node $levels [lrange $capacitances 1 end] $gains 0.2}] \
        [catch {::plucol::measure::sense_node $levels $capacitances $gains 0.01}]
} -result {1 1 1}

tcltest::test model-sigma-1 {sample deviation of 1 to 4, either order} -body {
    list [format %.6f [::plucol::measure::sigma {1 2 3 4}]] [format %.6f [::plucol::measure::sigma {4 3 2 1}]]
} -result {1.290994 1.290994}

tcltest::test model-sigma-2 {one value or a word fails} -body {
    list [catch {::plucol::measure::sigma {5}}] [catch {::plucol::measure::sigma {1 x}}]
} -result {1 1}

tcltest::test model-slope-1 {slope error of a known scatter, zero on a line} -body {
    list [format %.6f [::plucol::measure::slope_error {0 1 2 3} {0 1.1 1.9 3.0}]] \
        [format %.6f [::plucol::measure::slope_error {0 1 2 3} {1 3 5 7}]]
} -result {0.042426 0.000000}

proc unit_values {} {
    return [dict create "6.92 6.92" 100e-15 "27.24 27.24" 1.5e-12 "15.66 15.66" 0.5e-12]
}

tcltest::test model-summing-1 {Cin, Cf, Cf2 and Csum of a stage and its OTA} -body {
    set path [file join $model_cases model_stage.spice]
    set totals [::plucol::measure::summing_capacitors [::plucol::netlist::read_subckt $path plucol_sc] \
        [::plucol::netlist::read_subckt $path plucol_ota] [unit_values]]
    list [format %.2f [expr {1e15 * [dict get $totals cin]}]] \
        [format %.2f [expr {1e15 * [dict get $totals cf]}]] \
        [format %.2f [expr {1e15 * [dict get $totals cf2]}]] \
        [format %.2f [expr {1e15 * [dict get $totals csum]}]]
} -result {420.00 101.40 200.30 7.10}

tcltest::test model-summing-4 {a stage whose Cf2 units are dummies fails} -body {
    set path [file join $model_cases model_stage_no_cf2.spice]
    ::plucol::measure::summing_capacitors [::plucol::netlist::read_subckt $path plucol_sc] \
        [::plucol::netlist::read_subckt $path plucol_ota] [unit_values]
} -returnCodes error -result {no Cf2 on the summing node}

tcltest::test model-summing-2 {a MIM size with no value fails} -body {
    set path [file join $model_cases model_stage.spice]
    ::plucol::measure::summing_capacitors [::plucol::netlist::read_subckt $path plucol_sc] \
        [::plucol::netlist::read_subckt $path plucol_ota] [dict create "6.92 6.92" 100e-15]
} -returnCodes error -result {no value for a MIM capacitor of W L 27.24 27.24}

tcltest::test model-summing-3 {a capacitor line with no value fails} -body {
    set path [file join $model_cases model_stage_garbled.spice]
    ::plucol::measure::summing_capacitors [::plucol::netlist::read_subckt $path plucol_sc] \
        [::plucol::netlist::read_subckt $path plucol_ota] [unit_values]
} -returnCodes error -match glob -result {capacitor line with no value*}

tcltest::test model-strays-1 {plate2 to out and Cf's plate, to col, and to the rest} -body {
    set path [file join $model_cases model_stage.spice]
    set strays [::plucol::measure::plate_strays [::plucol::netlist::read_subckt $path plucol_sc] plate2 [unit_values]]
    list [format %.2f [expr {1e15 * [dict get $strays out]}]] \
        [format %.2f [expr {1e15 * [dict get $strays col]}]] \
        [format %.2f [expr {1e15 * [dict get $strays rest]}]]
} -result {2.00 1.20 2.00}

tcltest::test model-strays-2 {a stage with no plate2 or a garbled capacitor fails} -body {
    list [catch {::plucol::measure::plate_strays [::plucol::netlist::read_subckt \
            [file join $model_cases model_stage_no_cf2.spice] plucol_sc] plate2 [unit_values]} message] $message \
        [catch {::plucol::measure::plate_strays [::plucol::netlist::read_subckt \
            [file join $model_cases model_stage_garbled.spice] plucol_sc] plate [unit_values]}]
} -result {1 {no capacitor on plate2} 1}

tcltest::test model-sizes-1 {MIM sizes of both cells, once each} -body {
    set path [file join $model_cases model_stage.spice]
    ::plucol::measure::mim_sizes [::plucol::netlist::read_subckt $path plucol_sc] \
        [::plucol::netlist::read_subckt $path plucol_ota]
} -result {{6.92 6.92} {27.24 27.24} {15.66 15.66}}

proc write_log {name text} {
    set path [file join [tcltest::temporaryDirectory] model_run $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

tcltest::test model-params-1 {the printed figures become the parameter file} -body {
    set log [write_log bench.log "cin_ff = 419.9\nsource of cin_ff: netlist\ngain_agreement_pct = 0.02\ngain_low_agreement_pct = 0.05\ncharge_agreement_pct = 0.08\n"]
    set out [file join [tcltest::temporaryDirectory] model_run tt.params]
    exec tclsh $model_script params $log $out
    set handle [open $out r]
    set text [read $handle]
    close $handle
    set text
} -result "cin_ff = 419.9\ngain_agreement_pct = 0.02\ngain_low_agreement_pct = 0.05\ncharge_agreement_pct = 0.08\n"

tcltest::test model-params-2 {a bench log that stopped early fails} -body {
    set log [write_log short.log "cin_ff = 419.9\n"]
    list [catch {exec tclsh $model_script params $log [file join [tcltest::temporaryDirectory] model_run x.params]} message] \
        [string match "*has no gain_agreement_pct*" $message]
} -result {1 1}

tcltest::test model-params-3 {a garbled figure fails} -body {
    set log [write_log garbled.log "cin_ff = 41x\ngain_agreement_pct = 0.02\ngain_low_agreement_pct = 0.05\ncharge_agreement_pct = 0.08\n"]
    list [catch {exec tclsh $model_script params $log [file join [tcltest::temporaryDirectory] model_run y.params]} message] \
        [string match "*is not a number*" $message]
} -result {1 1}

tcltest::test model-params-4 {a bench log with no low-gain agreement fails} -body {
    set log [write_log high_only.log "cin_ff = 419.9\ngain_agreement_pct = 0.02\ncharge_agreement_pct = 0.08\n"]
    list [catch {exec tclsh $model_script params $log [file join [tcltest::temporaryDirectory] model_run z.params]} message] \
        [string match "*has no gain_low_agreement_pct*" $message]
} -result {1 1}

# a testlevel table whose levels step once, as the deck's sources may at the start
proc level_table {vtlo vthi} {
    return [dict create time {0 1e-6 2e-6} vtlo [list 0 $vtlo $vtlo] vthi [list 0 $vthi $vthi]]
}

tcltest::test model-levels-1 {the test levels that a run ends on} -body {
    ::plucol::measure::test_levels [level_table 0.4 0.9]
} -result {0.4 0.9}

tcltest::test model-levels-2 {swapped or equal levels fail} -body {
    list [catch {::plucol::measure::test_levels [level_table 0.9 0.4]}] \
        [catch {::plucol::measure::test_levels [level_table 0.7 0.7]}]
} -result {1 1}

tcltest::test model-levels-3 {a table with no vthi or a word in it fails} -body {
    list [catch {::plucol::measure::test_levels [dict create time {0 1} vtlo {0.4 0.4}]}] \
        [catch {::plucol::measure::test_levels [level_table 0.4 x]}]
} -result {1 1}

# a gain of 50 uV/e from 1.2 V with 2 mV rms of dark noise, levels up to 20000 e, so the
# output reaches the 0.4 V bottom of the span at 16000 e
proc curve {cg} {
    set electrons {0 2000 4000 8000 12000 16000 20000}
    set means {}
    set variances {}
    foreach count $electrons {
        lappend means [expr {1.2 - $cg * $count}]
        lappend variances [expr {$cg ** 2 * $count + 4e-6}]
    }
    return [list $electrons $means $variances]
}

tcltest::test model-curve-1 {conversion gain, noise, full well and dynamic range of a known curve} -body {
    lassign [curve 50e-6] electrons means variances
    set result [::plucol::measure::transfer_curve $electrons $means $variances 0.4 3001]
    list [format %.4g [expr {1e6 * [dict get $result cg]}]] [format %.4g [dict get $result noise_e]] \
        [format %.5g [dict get $result full_well_e]] [format %.4g [dict get $result dr_db]] [dict get $result levels] \
        [format %.4g [expr {100 * [dict get $result cg_error] / [dict get $result cg]}]]
} -result {50 40 16000 52.04 5 2.715}

tcltest::test model-curve-2 {half the gain doubles the full well and the noise in electrons} -body {
    lassign [curve 25e-6] electrons means variances
    set result [::plucol::measure::transfer_curve $electrons $means $variances 0.8 3001]
    list [format %.4g [expr {1e6 * [dict get $result cg]}]] [format %.4g [dict get $result noise_e]] \
        [format %.5g [dict get $result full_well_e]]
} -result {25 80 16000}

tcltest::test model-curve-3 {an output that rises with light, or never reaches the bottom, fails} -body {
    lassign [curve 50e-6] electrons means variances
    set rising {}
    foreach mean $means {
        lappend rising [expr {2.4 - $mean}]
    }
    list [catch {::plucol::measure::transfer_curve $electrons $rising $variances 0.4 3001}] \
        [catch {::plucol::measure::transfer_curve $electrons $means $variances 0.1 3001} message] $message
} -result {1 1 {the mean output never falls to 0.1 V}}

tcltest::test model-curve-4 {a garbled variance, a missing mean, a lit first level or one frame fails} -body {
    lassign [curve 50e-6] electrons means variances
    list [catch {::plucol::measure::transfer_curve $electrons $means [lreplace $variances 2 2 x] 0.4 3001}] \
        [catch {::plucol::measure::transfer_curve $electrons [lrange $means 1 end] $variances 0.4 3001}] \
        [catch {::plucol::measure::transfer_curve [lreplace $electrons 0 0 100] $means $variances 0.4 3001}] \
        [catch {::plucol::measure::transfer_curve $electrons $means $variances 0.4 1}]
} -result {1 1 1 1}

tcltest::test model-light-1 {light at a level, between two points, and levels that fall fail} -body {
    list [::plucol::measure::light_at {0 1000 2000} {1.2 1.0 0.8} 0.9] \
        [catch {::plucol::measure::light_at {0 2000 1000} {1.2 0.8 1.0} 0.9}]
} -result {1500.0 1}

# three columns and two frames whose offsets are known at each gain, in uV
proc offsets_uv {result gain what} {
    set values {}
    foreach value [dict get $result $gain $what] {
        lappend values [format %.1f [expr {$what eq "means" ? 1e6 * $value : 1e12 * $value}]]
    }
    return $values
}

tcltest::test model-columns-1 {each column's offset mean and variance at each gain, and the drawn offsets} -body {
    set result [::plucol::measure::column_offsets [file join $model_cases columns_run.txt] 2 0.7 0.9 1.2 \
        [dict create high 4.0 low 1.6]]
    list [offsets_uv $result high means] [offsets_uv $result high variances] \
        [offsets_uv $result low means] [offsets_uv $result low variances] [dict get $result drawn]
} -result {{20.0 -30.0 5.0} {200.0 200.0 0.0} {120.0 0.0 -40.0} {800.0 0.0 800.0} {0.000001000 0.000002000 -0.000003000}}

tcltest::test model-columns-2 {a run cut short, with its gains swapped, or with more frames than asked fails} -body {
    set nominals [dict create high 4.0 low 1.6]
    list [catch {::plucol::measure::column_offsets [file join $model_cases columns_cut.txt] 2 0.7 0.9 1.2 $nominals}] \
        [catch {::plucol::measure::column_offsets [file join $model_cases columns_swapped.txt] 2 0.7 0.9 1.2 $nominals}] \
        [catch {::plucol::measure::column_offsets [file join $model_cases columns_run.txt] 1 0.7 0.9 1.2 $nominals}] \
        [catch {::plucol::measure::column_offsets [file join $model_cases no_such_run.txt] 2 0.7 0.9 1.2 $nominals}]
} -result {1 1 1 1}

tcltest::test model-pattern-1 {spread of the means less temporal^2 over the frames} -body {
    set result [::plucol::measure::fixed_pattern {20e-6 -30e-6 5e-6} {200e-12 200e-12 0} 2]
    list [format %.4g [expr {1e6 * [dict get $result spread]}]] [format %.4g [expr {1e6 * [dict get $result temporal]}]] \
        [format %.4g [expr {1e6 * [dict get $result fpn]}]] [format %.4g [expr {1e12 * [dict get $result uncertainty]}]]
} -result {25.66 11.55 24.32 658.3}

tcltest::test model-pattern-2 {temporal noise larger than the spread gives no pattern, and garbled input fails} -body {
    set result [::plucol::measure::fixed_pattern {1e-6 -1e-6 0} {1e-9 1e-9 1e-9} 2]
    list [dict get $result fpn] [expr {[dict get $result fpn_squared] < 0}] \
        [catch {::plucol::measure::fixed_pattern {1e-6 -1e-6 0} {1e-9 x 1e-9} 2}] \
        [catch {::plucol::measure::fixed_pattern {1e-6 -1e-6 0} {1e-9 1e-9} 2}] \
        [catch {::plucol::measure::fixed_pattern {1e-6 -1e-6 0} {1e-9 1e-9 1e-9} 1}]
} -result {0.0 1 1 1 1}

tcltest::test model-shot-1 {q over the shot-noise slope is C0 for a flat node, more where C grows with depth} -body {
    list [format %.4g [expr {1e15 * 1.602176634e-19 / [::plucol::measure::shot_slope {0 5000 10000 20000} 10e-15 0]}]] \
        [format %.4g [expr {1e15 * 1.602176634e-19 / [::plucol::measure::shot_slope {0 5000 10000 20000} 10e-15 2e-15]}]]
} -result {10 10.98}

tcltest::test model-shot-2 {a garbled level or a sense node of no capacitance fails} -body {
    list [catch {::plucol::measure::shot_slope {0 x 10000} 10e-15 0}] \
        [catch {::plucol::measure::shot_slope {0 5000 10000} 0 0}] \
        [catch {::plucol::measure::shot_slope {0 5000 10000} 10e-15 -1e-15}]
} -result {1 1 1}
