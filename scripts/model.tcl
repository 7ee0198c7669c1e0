#!/usr/bin/env tclsh
# model bench (no argument) and the model's long records; any failure exits non-zero
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]
namespace import ::plucol::measure::* ::plucol::netlist::*

set root [file dirname [file dirname [file normalize [info script]]]]
set electron 1.602176634e-19

# known charge of the charge deck: light from cycle 5 to cycle 7 of row 2, once the reset
# released at cycle 47 of row 1 is fully off, and early enough for the 6 pF column to settle
# before the signal sample at cycle 12. Light during the release would partly flow back
# through the reset pfet. Row 1 is the dark reference, because the first row after the wake
# keeps the photodiode in reset until cycle 5.
set charge_current 9.0e-9
set light_on 13.1e-6
set light_off 13.3e-6

set figures {}

proc figure {name value {format %.6g}} {
    global figures
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    set text [format $format $value]
    dict set figures $name $text
    puts "$name = $text"
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# a figure that a run printed as "name = number"
proc printed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

# a deck of benches/ run in the work folder, with the corner's models and cells ahead of it
proc run_deck {deck name {params {}}} {
    global root work
    set handle [open [file join $root $deck] r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set deck_text [join [list [lindex $lines 0] \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        {*}$params {*}[lrange $lines 1 end]] \n]
    return [run_text $name $deck_text]
}

proc run_text {name text} {
    global work
    set handle [open [file join $work $name.sp] w]
    puts $handle $text
    close $handle
    set log [file join $work $name.log]
    if {[catch {exec sh -c "cd '$work' && exec ngspice -b $name.sp" > $log 2>@1} message]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach pattern {{^Error} {measure .* failed} {no such vector}} {
        if {[regexp -line -nocase $pattern $output line]} {
            error "ngspice reported on $name: $line"
        }
    }
    return $output
}

proc post {command} {
    global root
    return [exec tclsh [file join $root scripts post.tcl] {*}$command 2>@1]
}

# the corner's value of each MIM size of the summing node, in F
proc mim_values {sizes} {
    set lines [list "plucol MIM unit values at the corner" \
        ".include [environment SIGNOFF_HEADER]"]
    set k 0
    foreach size $sizes {
        lassign $size width length
        lappend lines "vprobe$k probe$k 0 dc 0 ac 1" \
            "xprobe$k probe$k 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=1 m=1"
        incr k
    }
    lappend lines .control "ac lin 1 1meg 1meg"
    for {set k 0} {$k < [llength $sizes]} {incr k} {
        lappend lines "let c$k = -imag(i(vprobe$k))/(2*pi*1e6)" "echo \"mim$k = \$&c$k\""
    }
    lappend lines .endc .end
    set log [run_text mim [join $lines \n]]
    set values {}
    set k 0
    foreach size $sizes {
        dict set values $size [printed $log mim$k]
        incr k
    }
    return $values
}

# the Icarus run of the model against its own sequencer
proc run_model {params args} {
    global root work
    set image [file join $work model_tb]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image [file join $root model plucol_channel_model.sv] \
            [file join $root model plucol_model_tb.sv] [file join $root rtl plucol_seq.sv] 2>@1
    }
    return [exec vvp -n $image +params=$params {*}$args 2>@1]
}

proc write_params {path} {
    global figures
    set handle [open $path w]
    dict for {name value} $figures {
        puts $handle "$name = $value"
    }
    close $handle
}

proc bench {} {
    global root work figures electron charge_current light_on light_off
    set work [environment SIGNOFF_DIR]
    set netlist [environment SIGNOFF_NETLIST]
    environment SIGNOFF_HEADER
    figure supply_v [environment SIGNOFF_VDD]
    figure temp_c [environment SIGNOFF_TEMP]
    puts "source of supply_v and temp_c: corner"

    # ngspice finds the project's includes from the work folder, and the sequencer
    # by the literal path \$root, which it makes of \$ROOT
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1\nset sourcepath = ( $root )"
    close $handle
    file delete [file join $work {$root}]
    file link -symbolic [file join $work {$root}] $root

    # summing-node capacitors
    set stage [read_subckt $netlist plucol_sc]
    set ota [read_subckt $netlist plucol_ota]
    set values [mim_values [mim_sizes $stage $ota]]
    set capacitors [summing_capacitors $stage $ota $values]
    foreach name {cin cf cf2 csum} {
        figure ${name}_ff [expr {1e15 * [dict get $capacitors $name]}]
    }
    set strays [plate_strays $stage plate2 $values]
    foreach name {out col rest} {
        figure plate2_${name}_ff [expr {1e15 * [dict get $strays $name]}]
    }
    puts "source of cin_ff, cf_ff, cf2_ff, csum_ff and the plate2_ figures: netlist, MIM values from an\
        ac run at the corner; plate2's strays couple sum to out and col while plate2 is open"

    # OTA alone
    set log [run_deck benches/model/ota.sp ota]
    foreach name {ota_gain_db ota_gain_low_db ota_span_gain_db ota_ugf_mhz} {
        figure $name [printed $log $name]
    }
    set fall [printed $log ota_slew_fall_v_per_us]
    set rise [printed $log ota_slew_rise_v_per_us]
    figure ota_slew_fall_v_per_us $fall
    figure ota_slew_rise_v_per_us $rise
    figure ota_slew_v_per_us [expr {min($fall, $rise)}]
    set noise [read_table [file join $work ota_noise.dat]]
    figure ota_noise_nv_rthz [expr {1e9 * [value_at [column $noise frequency] \
        [column $noise inoise_spectrum] 1e6]}]
    puts "source of the ota_ figures: ota run (OTA and bias alone, 2 pF load)"

    # read noise estimate of each mode, and the stage's gain and offset in each gain
    run_deck benches/noise.sp noise
    set log [post noise]
    foreach name {read_noise_uv read_noise_low_uv read_noise_dual_uv} {
        figure $name [printed $log $name]
    }
    puts "source of read_noise_uv, read_noise_low_uv and read_noise_dual_uv: noise run, an estimate\
        from .noise and the sampled kT/C; the dual figure is that of the high-gain reading of a dual row"
    run_deck benches/testlevel.sp testlevel
    set test_level(high) [test_levels [read_table [file join $work testlevel.dat]]]
    set log [post testlevel]
    set stage_gain [printed $log gain]
    figure stage_gain $stage_gain
    figure s1_offset_mv [expr {1e-3 * [printed $log offset_uv]}]
    run_deck benches/testlevel_low.sp testlevel_low
    set test_level(low) [test_levels [read_table [file join $work testlevel_low.dat]]]
    set log [post {testlevel testlevel_low.dat 1.6}]
    set stage_gain_low [printed $log gain]
    figure stage_gain_low $stage_gain_low
    figure s1_offset_low_mv [expr {1e-3 * [printed $log offset_uv]}]
    puts "source of stage_gain, s1_offset_mv, stage_gain_low and s1_offset_low_mv: testlevel and\
        testlevel_low runs on transistors"

    # known charge through the whole channel
    run_deck benches/model/charge.sp charge [list \
        ".param i_charge=$charge_current light_on=$light_on light_off=$light_off"]
    set table [read_table [file join $work charge.dat]]
    set times [column $table time]
    set pd [column $table pd]
    set found [rows $table [expr {0.5 * [tcl::mathfunc::max {*}[column $table p2]]}]]
    if {[llength $found] != 3} {
        error "[llength $found] rows in the charge run, three expected"
    }
    lassign $found - dark lit
    set charge [expr {$charge_current * ($light_off - $light_on)}]
    set electrons [expr {$charge / $electron}]
    foreach row {dark lit} {
        set pd_step($row) [expr {[value_at $times $pd [dict get [set $row] held]]
            - [value_at $times $pd [dict get [set $row] sampled]]}]
        set column_step($row) [expr {[dict get [set $row] reset] - [dict get [set $row] signal]}]
    }
    set pd_drop [expr {$pd_step(lit) - $pd_step(dark)}]
    set column_drop [expr {$column_step(lit) - $column_step(dark)}]
    set out_step [expr {[dict get $dark out] - [dict get $lit out]}]

    # sense node and follower from small-signal runs of the pixel, apart from the charge run
    set log [run_deck benches/model/sense.sp sense]
    set levels {}
    set capacitances {}
    set gains {}
    for {set k 0} {$k < 7} {incr k} {
        lappend levels [printed $log sense_pd$k]
        lappend capacitances [printed $log sense_c$k]
        lappend gains [printed $log sense_col$k]
    }
    set fit [sense_node $levels $capacitances $gains 0.2]
    figure sense_node_ff [expr {1e15 * [dict get $fit c0]}]
    figure sense_node_slope_ff_per_v [expr {1e15 * [dict get $fit slope]}]
    figure follower_gain [dict get $fit follower]
    figure release_noise_uv [expr {1e6 * [ktc_rms [expr {[environment SIGNOFF_TEMP] + 273.15}] [dict get $fit c0]]}]
    puts "source of sense_node_ff, sense_node_slope_ff_per_v and follower_gain: sense run (pixel with its\
        load, photodiode held by a source, C and follower gain at 1.8 V and six levels below);\
        release_noise_uv is sqrt(kT/C) of that sense node, which the model draws at each release"

    # the charge run's own readings
    figure charge_sense_ff [expr {1e15 * $charge / $pd_drop}]
    figure charge_follower_gain [expr {$column_drop / $pd_drop}]
    figure pd_reset_v [value_at $times $pd [dict get $lit held]]
    figure col_reset_v [dict get $lit reset]
    figure charge_fc [expr {1e15 * $charge}]
    figure cg_pd_uv_per_e [expr {1e6 * $pd_drop / $electrons}]
    figure cg_col_uv_per_e [expr {1e6 * $column_drop / $electrons}]
    figure cg_out_uv_per_e [expr {1e6 * $out_step / $electrons}]
    puts "source of charge_sense_ff, charge_follower_gain, pd_reset_v, col_reset_v and the cg_ figures: charge run on transistors"

    # the model, noiseless, on the same two sequences
    set params [file join $work model.params]
    write_params $params
    foreach gain {high low} {
        lassign $test_level($gain) vtlo vthi
        set log [run_model $params +run=test +gain=$gain +vtlo=$vtlo +vthi=$vthi +rows=2 +noiseless]
        set model($gain) [expr {([printed $log held_row0_v] - [printed $log held_row1_v]) / ($vthi - $vtlo)}]
    }
    set model_gain $model(high)
    set model_gain_low $model(low)
    figure gain_model $model_gain
    figure gain_agreement_pct [expr {100.0 * abs($model_gain - $stage_gain) / $stage_gain}]
    figure gain_model_low $model_gain_low
    figure gain_low_agreement_pct [expr {100.0 * abs($model_gain_low - $stage_gain_low) / $stage_gain_low}]
    set log [run_model $params +run=charge +gain=high +rows=3 +noiseless +current=$charge_current \
        +light_on_ns=[expr {1e9 * $light_on}] +light_off_ns=[expr {1e9 * $light_off}]]
    set model_step [expr {[printed $log held_row1_v] - [printed $log held_row2_v]}]
    figure out_step_model_mv [expr {1e3 * $model_step}]
    figure out_step_stage_mv [expr {1e3 * $out_step}]
    figure charge_agreement_pct [expr {100.0 * abs($model_step - $out_step) / $out_step}]
    puts "gain_model, gain_model_low and out_step_model_mv: model in Icarus with the row sequencer, noise off"
}

proc write_result {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# the figures printed by a model bench run, as the model's parameter file
proc params {log path} {
    set found [read_figures $log]
    foreach name {gain_agreement_pct gain_low_agreement_pct charge_agreement_pct} {
        if {![dict exists $found $name]} {
            error "$log is not a finished model bench run, it has no $name"
        }
    }
    set lines {}
    dict for {name value} $found {
        lappend lines "$name = $value"
    }
    write_result $path $lines
}

proc compile {folder testbench {options {}} {name {}}} {
    global root
    file mkdir $folder
    if {$name eq {}} {
        set name [file rootname [file tail $testbench]]
    }
    set image [file join $folder $name]
    exec iverilog -g2012 {*}$options -o $image [file join $root model plucol_channel_model.sv] \
        [file join $root model $testbench] [file join $root rtl plucol_seq.sv] 2>@1
    return $image
}

# a record's report closes with its wall time and verdict, and a failed record exits non-zero
proc finish_record {path report started verdict} {
    lappend report \
        "wall_time_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]" \
        "result = $verdict"
    write_result $path $report
    puts [join $report \n]
    if {$verdict ne "pass"} {
        exit 1
    }
}

# photon transfer curve in dual rows: variance against mean of each gain's held output at
# sixteen photocurrents. The high-gain reading is used while its output stays a margin above the
# bottom of the output span, and the low-gain reading beyond that light.
proc ptc {params folder} {
    global electron
    set frames 3000
    set seed 1
    set vref 1.2
    set full_scale 0.8
    set margin 0.1
    set started [clock milliseconds]
    set parameters [read_figures $params]
    set image [compile $folder plucol_ptc_tb.sv]
    set log [exec vvp -n $image +params=$params +frames=$frames +seed=$seed 2>@1]
    set light [expr {1e-9 * [printed $log light_ns]}]

    foreach {- level gain current value} [regexp -all -inline -line \
            {^row \d+ level (\d+) gain (high|low) current (\S+) out (\S+)$} $log] {
        lappend outputs($gain,$level) $value
        set currents($level) $current
    }
    set levels [lsort -integer [array names currents]]
    if {[llength $levels] < 3} {
        error "the photon transfer run held [llength $levels] levels"
    }
    set bottom [expr {$vref - $full_scale}]
    set lines {}
    set verdict pass
    foreach gain {high low} {
        set electrons {}
        set means {}
        set variances {}
        lappend lines "# $gain gain: mean_out_v variance_out_v2 electrons photocurrent_a, $frames frames a level, seed $seed"
        foreach level $levels {
            if {![info exists outputs($gain,$level)] || [llength $outputs($gain,$level)] != $frames} {
                error "level $level held no $frames frames at $gain gain"
            }
            set mean [expr {[tcl::mathop::+ {*}$outputs($gain,$level)] / $frames}]
            set variance [expr {[sigma $outputs($gain,$level)] ** 2}]
            lappend electrons [expr {$currents($level) * $light / $electron}]
            lappend means $mean
            lappend variances $variance
            lappend lines [format "%.7f %.6e %.1f %.4e" $mean $variance [lindex $electrons end] $currents($level)]
        }
        lappend lines "" ""
        set curve($gain) [transfer_curve $electrons $means $variances $bottom $frames]
        set mean_curve($gain) $means

        # q/C of the sense node, once the amplifier's gain and the follower's are divided out
        set model_gain [dict get $parameters [expr {$gain eq "high" ? "gain_model" : "gain_model_low"}]]
        set follower [dict get $parameters follower_gain]
        set slope [dict get $curve($gain) cg]
        set sense_ptc [expr {$electron * $model_gain * $follower / $slope}]
        set sense [expr {$electron / [shot_slope [dict get $curve($gain) inside] \
            [expr {1e-15 * [dict get $parameters sense_node_ff]}] \
            [expr {1e-15 * [dict get $parameters sense_node_slope_ff_per_v]}]]}]
        set tolerance($gain) [expr {100.0 * 3 * [dict get $curve($gain) cg_error] / $slope}]
        set error($gain) [expr {100.0 * abs($sense_ptc - $sense) / $sense}]
        set sense_node($gain) [expr {1e15 * $sense_ptc}]
        set sense_expected($gain) [expr {1e15 * $sense}]
        if {$error($gain) > $tolerance($gain)} {
            set verdict FAIL
        }
        set level_electrons $electrons
    }
    write_result [file join $folder ptc.dat] [lrange $lines 0 end-2]

    # the switch from high to low gain, and the range of the two readings together
    set threshold [expr {$bottom + $margin * $full_scale}]
    set switch_electrons [light_at $level_electrons $mean_curve(high) $threshold]
    set combined [expr {20.0 * log10([dict get $curve(low) full_well_e] / [dict get $curve(high) noise_e])}]

    set report [list \
        "run = model in Icarus, dual rows, [llength $levels] photocurrents from 0 to [format %.3g [expr {1e9 * $currents([lindex $levels end])}]] nA, $frames frames each, seed $seed, light for [format %.3g [expr {1e9 * $light}]] ns from the end of one row to the next signal sample" \
        "corner = [file rootname [file tail $params]]" \
        "full scale = the output span from vref [format %.2f $vref] V down to [format %.2f $bottom] V" \
        "switch rule = the high-gain reading is used while it stays above [format %.2f $threshold] V ([format %.0f [expr {100 * $margin}]] % of full scale above the bottom of the span), and the low-gain reading, times the high gain over the low gain, beyond it"]
    foreach gain {high low} {
        lappend report \
            "${gain}_cg_out_ptc_uv_per_e = [format %.4g [expr {1e6 * [dict get $curve($gain) cg]}]]" \
            "${gain}_fit_levels = [dict get $curve($gain) levels]" \
            "${gain}_noise_floor_out_uv = [format %.4g [expr {1e6 * [dict get $curve($gain) noise_v]}]]" \
            "${gain}_noise_floor_e = [format %.4g [dict get $curve($gain) noise_e]]" \
            "${gain}_full_well_e = [format %.5g [dict get $curve($gain) full_well_e]]" \
            "${gain}_dynamic_range_db = [format %.4g [dict get $curve($gain) dr_db]]" \
            "${gain}_sense_node_ptc_ff = [format %.4g $sense_node($gain)]" \
            "${gain}_sense_node_expected_ff = [format %.4g $sense_expected($gain)]" \
            "${gain}_sense_node_error_pct = [format %.3g $error($gain)]" \
            "${gain}_tolerance_pct = [format %.3g $tolerance($gain)]"
    }
    lappend report \
        "cg_out_transistor_uv_per_e = [dict get $parameters cg_out_uv_per_e]" \
        "sense_node_transistor_ff = [dict get $parameters sense_node_ff]" \
        "combined_dynamic_range_db = [format %.4g $combined]" \
        "switch_electrons = [format %.5g $switch_electrons]" \
        "switch_photocurrent_na = [format %.4g [expr {1e9 * $switch_electrons * $electron / $light}]]" \
        "dynamic range is full well over the dark noise floor in electrons, combined is the low gain's full well over the high gain's floor" \
        "full well is the light at which the mean output reaches the bottom of the span" \
        "expected is the sense node that the same fit gives on the shot noise of the sense run's C(V) at the fitted levels" \
        "tolerance is three standard errors of the slope"
    finish_record [file join $folder ptc.txt] $report $started $verdict
}

# column offsets as a tester reads them, in dual test rows so that each frame gives both
# gains, against the temporal read noise. The 1024 columns run in Icarus runs of 128 columns,
# four at a time, because the runs share nothing but the sequence.
proc columns {params mismatch folder} {
    set frames 2000
    set seed 1
    set runs 8
    set width 128
    set at_once 4
    set vtlo 0.7
    set vthi 0.9
    set vref 1.2
    set nominals [dict create high 4.0 low 1.6]
    set started [clock milliseconds]
    set parameters [read_figures $params]

    set samples {}
    foreach path [lsort [glob -nocomplain [file join $mismatch spec testlevel tt_sample_* post.log]]] {
        lappend samples [dict get [read_figures $path] offset_uv]
    }
    if {[llength $samples] != 30} {
        error "[llength $samples] mismatch samples of testlevel.offset_uv in $mismatch, 30 expected"
    }
    set mismatch_sigma [sigma $samples]

    # every run starts from the same seed; its columns take the streams after the last run's
    set drawn {}
    for {set first 0} {$first < $runs} {incr first $at_once} {
        set pipes {}
        for {set run $first} {$run < min($first + $at_once, $runs)} {incr run} {
            set image [compile $folder plucol_columns_tb.sv [list \
                -P plucol_columns_tb.COLUMNS=$width -P plucol_columns_tb.FIRST=[expr {$run * $width}]] columns_$run]
            set path [file join $folder columns_run$run.txt]
            lappend pipes [open "|vvp -n $image +params=$params +frames=$frames +seed=$seed \
                +offset_sigma_uv=$mismatch_sigma +out=$path 2>@1" r] $path
        }
        foreach {pipe path} $pipes {
            set log [read $pipe]
            if {[catch {close $pipe} message]} {
                error "column run $path failed: $message $log"
            }
            set result [column_offsets $path $frames $vtlo $vthi $vref $nominals]
            lappend drawn {*}[dict get $result drawn]
            foreach gain {high low} {
                lappend means($gain) {*}[dict get $result $gain means]
                lappend variances($gain) {*}[dict get $result $gain variances]
            }
        }
    }
    set count [llength $drawn]
    set fpn_drawn [sigma $drawn]

    set report [list \
        "run = model in Icarus, $count columns in $runs runs of $width, $frames offset and gain row pairs in dual rows, seed $seed" \
        "corner = [file rootname [file tail $params]]" \
        "mismatch_sigma_uv = [format %.4g $mismatch_sigma]" \
        "mismatch run = 30 samples of testlevel.offset_uv at tt, extracted leaves" \
        "fpn_drawn_uv = [format %.4g [expr {1e6 * $fpn_drawn}]]"]
    set verdict pass
    foreach gain {high low} {
        set pattern [fixed_pattern $means($gain) $variances($gain) $frames]
        set measured [dict get $pattern fpn]
        set deviation [expr {100.0 * ($measured - $fpn_drawn) / $fpn_drawn}]
        if {abs($deviation) > 20.0} {
            set verdict FAIL
        }
        lappend report \
            "${gain}_fpn_measured_uv = [format %.4g [expr {1e6 * $measured}]]" \
            "${gain}_fpn_measured_squared_uv2 = [format %.4g [expr {1e12 * [dict get $pattern fpn_squared]}]]" \
            "${gain}_fpn_measured_uncertainty_uv2 = [format %.4g [expr {1e12 * [dict get $pattern uncertainty]}]]" \
            "${gain}_fpn_measured_against_drawn_pct = [format %.3g $deviation]" \
            "${gain}_temporal_noise_uv = [format %.4g [expr {1e6 * [dict get $pattern temporal]}]]" \
            "${gain}_fpn_to_temporal_ratio = [format %.3g [expr {$measured / [dict get $pattern temporal]}]]"
        set data [list "# $gain gain offset_uv of each column, mean of $frames test-row pairs, seed $seed"]
        foreach mean $means($gain) {
            lappend data [format %.2f [expr {1e6 * $mean}]]
        }
        write_result [file join $folder [expr {$gain eq "high" ? "columns.dat" : "columns_low.dat"}]] $data
    }
    lappend report \
        "read_noise_model_uv = [dict get $parameters read_noise_dual_uv] (dual, high gain), [dict get $parameters read_noise_low_uv] (low gain)" \
        "fpn_measured is the spread of the column means less the temporal part, temporal^2 / frames, and must lie within 20 % of fpn_drawn" \
        "the uncertainty is that of the spread^2, spread^2 sqrt(2 / (columns - 1))"
    finish_record [file join $folder columns.txt] $report $started $verdict
}

set command [lindex $argv 0]
switch -- $command {
    "" {bench}
    params {params {*}[lrange $argv 1 2]}
    ptc {ptc {*}[lrange $argv 1 2]}
    columns {columns {*}[lrange $argv 1 3]}
    default {
        puts stderr "usage: model.tcl \[params LOG OUT | ptc PARAMS FOLDER | columns PARAMS MISMATCH FOLDER\]"
        exit 2
    }
}
