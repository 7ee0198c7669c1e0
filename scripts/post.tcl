#!/usr/bin/env tclsh
# figures from a bench's waveform file in $SIGNOFF_DIR; any failure exits non-zero
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]
namespace import ::plucol::measure::* ::plucol::netlist::*

# nominal capacitors, and the gain of each row slot in each mode, Cin/Cf and Cin/(Cf + Cf2)
set cin 400e-15
set cf 100e-15
set cf2 150e-15
set nominal_gain [expr {$cin / $cf}]
set low_gain [expr {$cin / ($cf + $cf2)}]
set mode_gains [dict create high $nominal_gain low $low_gain dual [list $nominal_gain $low_gain]]
set full_scale 0.8
set settle_band [expr {0.001 * $full_scale}]

# from the signal sample (p1e falls, cycle 12) to the held output (cycle 46.5) at 10 MHz
set sample_period 3.45e-6

proc run_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

proc threshold {table} {
    half_peak $table p2
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# gain and input offset as the tester reads them from an offset row and a gain row, and the
# gain row's settling from its step
proc tester_reading {table offset_row gain_row step {nominal {}}} {
    global nominal_gain settle_band
    if {$nominal eq {}} {
        set nominal $nominal_gain
    }
    set times [column $table time]
    set held [dict get $offset_row held]
    set result [gain_offset [dict get $offset_row out] [dict get $gain_row out] \
        [value_at $times [column $table vtlo] $held] [value_at $times [column $table vthi] $held] \
        [dict get $offset_row vref] $nominal]
    dict set result settle [settle_time $times [column $table out] $step [dict get $gain_row held] $settle_band]
    return $result
}

# each row's sampled levels and held output, and its error against them
proc function_rows {rows kinds} {
    global nominal_gain full_scale
    foreach row $rows kind $kinds error [function_errors $rows $kinds $nominal_gain $full_scale] {
        puts [format "row %-6s signal %.4f V reset %.4f V out %.4f V error %.3f %%" $kind \
            [dict get $row signal] [dict get $row reset] [dict get $row out] $error]
        figure function_error_pct $error
    }
}

proc testlevel {file nominal} {
    set table [read_table [run_file $file]]
    set times [column $table time]
    set level [threshold $table]
    set found [rows $table $level]
    if {[llength $found] < 2} {
        error "[llength $found] test rows found, two needed"
    }

    # the tester reads the first row as the offset row and the second as the gain row
    lassign $found offset_row gain_row
    set edges [crossings $times [column $table thi] $level rise]
    if {[llength $edges] == 0} {
        error "thi never rises"
    }
    set result [tester_reading $table $offset_row $gain_row [lindex $edges 0] $nominal]

    figure gain [dict get $result gain]
    figure gain_error_pct [dict get $result gain_error_pct]
    figure offset_uv [expr {1e6 * [dict get $result offset]}]
    figure settle_ns [expr {1e9 * [dict get $result settle]}]
}

# the strip from enable: test rows 0 and 1 as the tester reads them, pixel rows 2 (dark) and
# 3 (full scale), the offset row 4 against row 0, the bias lines' start-up before row 0 and
# their excursions over the pixel rows
proc strip {} {
    set table [read_table [run_file column.dat]]
    set times [column $table time]
    set level [threshold $table]
    set found [rows $table $level]
    if {[llength $found] != 5} {
        error "[llength $found] rows found, five expected"
    }
    lassign $found offset_row gain_row dark_row full_row last_offset_row

    set edges [crossings $times [column $table thi] $level rise]
    if {[llength $edges] != 1} {
        error "thi rose [llength $edges] times, once expected"
    }
    set result [tester_reading $table $offset_row $gain_row [lindex $edges 0]]
    figure gain_error_pct [dict get $result gain_error_pct]
    figure offset_uv [expr {1e6 * [dict get $result offset]}]
    figure settle_ns [expr {1e9 * [dict get $result settle]}]
    figure offset_memory_mv [expr {1e3 * abs([dict get $last_offset_row out] - [dict get $offset_row out])}]

    function_rows [list $dark_row $full_row] {dark full}

    set enable [crossings $times [column $table en] [half_peak $table en] rise]
    set starts [crossings $times [column $table p1e] $level rise]
    if {[llength $enable] != 1 || [llength $starts] == 0} {
        error "en must rise once and p1e at least once"
    }
    set lines {vbn vbnc vbp_drive vbpc_drive}
    figure startup_us [expr {1e6 * [startup_time $table $lines [lindex $enable 0] [lindex $starts 0] 0.01]}]

    # the first pixel row after a test row switches the column sink on, a pixel row after a
    # pixel row switches nothing on the column
    set entry [dict get $gain_row held]
    set middle [dict get $dark_row held]
    set end [dict get $full_row held]
    foreach name $lines {
        figure ${name}_entry_excursion_mv [expr {1e3 * [excursion $times [column $table $name] $entry $middle]}]
        figure ${name}_excursion_mv [expr {1e3 * [excursion $times [column $table $name] $middle $end]}]
    }
    figure bias_entry_settle_ns [expr {1e9 * [startup_time $table $lines $entry [dict get $dark_row sampled] 0.01]}]
}

# the core alone: gain against its nominal (4 unless given) and input offset from the held
# output before and after the column step, and the settling from the step
proc core {{nominal {}}} {
    global nominal_gain settle_band
    if {$nominal eq {}} {
        set nominal $nominal_gain
    }
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "nominal gain $nominal is not a positive number"
    }
    set table [read_table [run_file core.dat]]
    set times [column $table time]
    set col [column $table col]
    set out [column $table out]
    set low [tcl::mathfunc::min {*}$col]
    set high [tcl::mathfunc::max {*}$col]
    if {$high - $low < 0.1} {
        error "the column never steps"
    }
    set edges [crossings $times $col [expr {($low + $high) / 2}] rise]
    if {[llength $edges] != 1} {
        error "[llength $edges] column steps found, one expected"
    }
    set step [lindex $edges 0]
    set before [expr {$step - 50e-9}]
    set end [lindex $times end]

    set result [gain_offset [value_at $times $out $before] [value_at $times $out $end] \
        [value_at $times $col $before] [value_at $times $col $end] \
        [value_at $times [column $table vref] $before] $nominal]
    figure gain [dict get $result gain]
    figure gain_error_pct [dict get $result gain_error_pct]
    figure offset_mv [expr {1e3 * [dict get $result offset]}]
    figure settle_ns [expr {1e9 * [settle_time $times $out $step $end $settle_band]}]
}

proc function {file kinds} {
    set table [read_table [run_file $file]]
    set found [rows $table [threshold $table]]
    function_rows $found $kinds

    # an offset row must not remember the row before it
    if {[llength [lsearch -all $kinds offset]] > 1} {
        figure offset_row_spread_mv [expr {1e3 * [kind_spread $found $kinds offset]}]
    }
}

# rows of several gain modes, KIND/MODE each: every slot's held output against its gain, and
# the tester's gain from each offset row and the gain row after it in the same mode
proc modes {file kinds} {
    global mode_gains full_scale
    set table [read_table [run_file $file]]
    set times [column $table time]
    set found [slot_rows $table [threshold $table]]
    set errors [mode_errors $found $kinds $mode_gains $full_scale]
    foreach row $found descriptor $kinds row_errors $errors {
        foreach out [dict get $row outs] reset [dict get $row resets] error $row_errors {
            puts [format "row %-12s signal %.4f V reset %.4f V out %.4f V error %.3f %%" $descriptor \
                [dict get $row signal] $reset $out $error]
            figure function_error_pct $error
        }
    }

    set pairs 0
    foreach first [lrange $found 0 end-1] second [lrange $found 1 end] \
            first_kind [lrange $kinds 0 end-1] second_kind [lrange $kinds 1 end] {
        lassign [split $first_kind /] kind mode
        if {$kind ne "offset" || $second_kind ne "gain/$mode"} {
            continue
        }
        set held [dict get $first held]
        set vtlo [value_at $times [column $table vtlo] $held]
        set vthi [value_at $times [column $table vthi] $held]
        foreach v0 [dict get $first outs] v1 [dict get $second outs] nominal [dict get $mode_gains $mode] {
            if {$v0 eq {} || $v1 eq {}} {
                error "offset and gain rows of $mode hold different numbers of slots"
            }
            set result [gain_offset $v0 $v1 $vtlo $vthi [dict get $first vref] $nominal]
            puts [format "tester %-4s gain %.4f offset %.3f mV" $mode [dict get $result gain] \
                [expr {1e3 * [dict get $result offset]}]]
            figure tester_gain_error_pct [dict get $result gain_error_pct]
            incr pairs
        }
    }
    if {[llength [lsearch -all -glob $kinds offset/*]] > 0 && $pairs == 0} {
        error "no offset row followed by a gain row of its mode"
    }
}

# a sun row must hold its output at full scale, and the dark row after it must read
# as the first dark row did
proc eclipse {file kinds} {
    global full_scale
    set table [read_table [run_file $file]]
    set found [rows $table [threshold $table]]
    lassign [sun_rows $found $kinds $full_scale] outputs memories
    foreach row $found kind $kinds {
        puts [format "row %-6s signal %.4f V reset %.4f V out %.4f V" $kind \
            [dict get $row signal] [dict get $row reset] [dict get $row out]]
    }
    foreach out $outputs {
        figure sun_out_v $out
    }
    foreach memory $memories {
        figure dark_memory_pct $memory
    }
}

proc linearity {file} {
    global full_scale
    set table [read_table [run_file $file]]
    set found [rows $table [threshold $table]]
    if {[llength $found] < 5} {
        error "[llength $found] rows found, five or more needed"
    }
    lassign [row_steps $found] steps outputs
    lassign [line_fit $steps $outputs] slope intercept
    figure linearity_gain [expr {-$slope}]
    figure inl_pct [inl_pct $steps $outputs $full_scale]
}

proc wake {} {
    set table [read_table [run_file wake.dat]]
    set times [column $table time]
    set edges [crossings $times [column $table en] [half_peak $table en] rise]
    if {[llength $edges] != 1} {
        error "en must rise exactly once, it rose [llength $edges] times"
    }
    set startup [startup_time $table {vbn vbnc vbp_drive vbpc_drive} [lindex $edges 0] [lindex $times end] 0.01]
    figure startup_us [expr {1e6 * $startup}]
}

# sampled noise at the column input, from the spectra of the noise deck: the column is
# sampled twice, the OTA's reset and amplify phases share their slow noise, which the offset
# storage removes. S1's own thermal noise in the reset phase is the sampled kT/C, so it is
# taken out of the reset spectrum and counted once, by the kT/C formula with the nominal
# capacitors; the summing-node charge uses a 25 fF parasitic estimate. Low gain and dual
# mode have Cf2 at vref through the reset phase; dual mode samples its high gain with Cf2's
# plate open, which keeps the kT/C frozen on that plate.
proc noise {} {
    global env sample_period cin cf cf2
    if {![info exists env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set parasitic 25e-15

    foreach {name file weight} {
        reset noise_reset.dat 2 reset_low noise_reset_low.dat 2 column noise_column.dat 4
        amplify noise_amplify.dat 2 amplify_low noise_amplify_low.dat 2
    } {
        set table [read_table [run_file $file]]
        set spectrum($name) $table
        set power($name) [sampled_power [column $table frequency] [column $table onoise_spectrum] \
            $sample_period $weight]
    }

    # S1 by its nets, since an extraction renumbers its devices
    set stage [read_subckt [run_file cells.spice] plucol_sc]
    set switches [find_devices $stage sky130_fd_pr__pfet_01v8 p1e_b {sum out}]
    if {[llength $switches] == 0} {
        error "no pfet from sum to out with its gate on p1e_b in plucol_sc"
    }
    foreach {phase instance parts_file} {high xsc_a noise_reset_parts.txt low xsc_e noise_reset_low_parts.txt} {
        set s1_parts {}
        foreach name $switches {
            lappend s1_parts [noise_part [run_file $parts_file] $instance.$name]
        }
        set s1($phase) [quadrature $s1_parts]
    }
    figure s1_noise_v $s1(high)
    figure s1_noise_low_v $s1(low)

    set stored_high [expr {$cin + $cf}]
    set stored_low [expr {$cin + $cf + $cf2}]
    set modes [dict create \
        high [mode_read_noise $power(reset) $s1(high) $power(column) $power(amplify) $kelvin $cin \
            $stored_high $cf [expr {$stored_high + $parasitic}] 0] \
        low [mode_read_noise $power(reset_low) $s1(low) $power(column) $power(amplify_low) $kelvin $cin \
            $stored_low [expr {$cf + $cf2}] [expr {$stored_low + $parasitic}] 0] \
        dual [mode_read_noise $power(reset_low) $s1(low) $power(column) $power(amplify) $kelvin $cin \
            $stored_low $cf [expr {$stored_low + $parasitic}] $cf2]]
    puts "read noise is an estimate from .noise and the sampled kT/C, not a transient noise run"
    foreach name {ktc reset column amplify} {
        figure noise_${name}_uv [expr {1e6 * [dict get $modes high $name]}]
    }
    figure read_noise_uv [expr {1e6 * [dict get $modes high total]}]
    foreach mode {low dual} {
        foreach name {ktc reset column amplify plate} {
            figure noise_${mode}_${name}_uv [expr {1e6 * [dict get $modes $mode $name]}]
        }
        figure read_noise_${mode}_uv [expr {1e6 * [dict get $modes $mode total]}]
    }

    # pixel reset noise of the read with the reset on: the release freezes the photodiode's
    # whole band into the next signal level, and the held reset level adds what passes the
    # follower on top of the column's own noise
    set release [read_table [run_file noise_release.dat]]
    set frozen [band_power [column $release frequency] [column $release onoise_spectrum]]
    set reset_on [read_table [run_file noise_reset_on.dat]]
    set held [expr {[band_power [column $reset_on frequency] [column $reset_on onoise_spectrum]] \
        - [band_power [column $spectrum(column) frequency] [column $spectrum(column) onoise_spectrum]]}]
    if {$held < 0} {
        error "the held photodiode leaves less noise on the column than the column alone"
    }
    set follower [expr {[lindex [column $spectrum(column) onoise_spectrum] 0] \
        / [lindex [column $spectrum(column) inoise_spectrum] 0]}]
    figure release_ktc_uv [expr {1e6 * sqrt($frozen)}]
    figure reset_on_column_uv [expr {1e6 * sqrt($held)}]
    figure follower_gain $follower
    figure pixel_reset_noise_uv [expr {1e6 * sqrt($frozen + $held / $follower ** 2)}]
}

set command [lindex $argv 0]
switch -- $command {
    testlevel {
        lassign [lrange $argv 1 end] file nominal
        if {$file eq {}} {
            set file testlevel.dat
        }
        if {$nominal eq {}} {
            set nominal $nominal_gain
        }
        testlevel $file $nominal
    }
    core {core {*}[lrange $argv 1 end]}
    column {strip}
    function {function [lindex $argv 1] [lrange $argv 2 end]}
    modes {modes [lindex $argv 1] [lrange $argv 2 end]}
    eclipse {eclipse [lindex $argv 1] [lrange $argv 2 end]}
    linearity {linearity [expr {[llength $argv] > 1 ? [lindex $argv 1] : "linearity.dat"}]}
    wake {wake}
    noise {noise}
    default {
        puts stderr "usage: post.tcl testlevel ?FILE GAIN?|core ?GAIN?|column|function FILE KINDS|modes FILE KIND/MODE...|eclipse FILE KINDS|linearity ?FILE?|wake|noise"
        exit 2
    }
}
