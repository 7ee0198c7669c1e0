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

proc compile {folder testbench} {
    global root
    file mkdir $folder
    set image [file join $folder [file rootname [file tail $testbench]]]
    exec iverilog -g2012 -o $image [file join $root model plucol_channel_model.sv] \
        [file join $root model $testbench] [file join $root rtl plucol_seq.sv] 2>@1
    return $image
}

# photon transfer curve: variance against mean of the held output at nine photocurrents
proc ptc {params folder} {
    global electron
    set frames 3000
    set seed 1
    set parameters [read_figures $params]
    set image [compile $folder plucol_ptc_tb.sv]
    set log [exec vvp -n $image +params=$params +frames=$frames +seed=$seed 2>@1]

    foreach {- level value} [regexp -all -inline -line {^row \d+ level (\d+) current \S+ out (\S+)$} $log] {
        lappend outputs($level) $value
    }
    if {[array size outputs] < 3} {
        error "the photon transfer run held [array size outputs] levels"
    }
    set means {}
    set variances {}
    set lines [list "# mean_out_v variance_out_v2, $frames frames a level, seed $seed"]
    foreach level [lsort -integer [array names outputs]] {
        if {[llength $outputs($level)] != $frames} {
            error "level $level held [llength $outputs($level)] frames, $frames expected"
        }
        set mean [expr {[tcl::mathop::+ {*}$outputs($level)] / $frames}]
        set variance [expr {[sigma $outputs($level)] ** 2}]
        lappend means $mean
        lappend variances $variance
        lappend lines [format "%.7f %.6e" $mean $variance]
    }
    write_result [file join $folder ptc.dat] $lines

    # shot noise: variance rises by the conversion gain (V/e) per volt of signal
    set signals {}
    foreach mean $means {
        lappend signals [expr {[lindex $means 0] - $mean}]
    }
    lassign [line_fit $signals $variances] slope floor
    set spread [slope_error $signals $variances]
    set gain [dict get $parameters gain_model]
    set follower [dict get $parameters follower_gain]
    set sense_ptc [expr {$electron * $gain * $follower / $slope}]
    set sense [expr {1e-15 * [dict get $parameters sense_node_ff]}]
    set swing [expr {[lindex $signals end] / ($gain * $follower)}]
    set nonlinear [expr {abs(1e-15 * [dict get $parameters sense_node_slope_ff_per_v]) * $swing / 2 / $sense}]
    set tolerance [expr {100.0 * (3 * $spread / $slope + $nonlinear)}]
    set error [expr {100.0 * abs($sense_ptc - $sense) / $sense}]
    set verdict [expr {$error <= $tolerance ? "pass" : "FAIL"}]
    write_result [file join $folder ptc.txt] [list \
        "run = model in Icarus, [llength $means] photocurrents from 0 to 1.6 nA, $frames frames each, seed $seed, light from the end of one row to the next signal sample" \
        "corner = [file rootname [file tail $params]]" \
        "cg_out_ptc_uv_per_e = [format %.4g [expr {1e6 * $slope}]]" \
        "cg_out_transistor_uv_per_e = [dict get $parameters cg_out_uv_per_e]" \
        "noise_floor_out_uv = [format %.4g [expr {1e6 * sqrt(max($floor, 0))}]]" \
        "sense_node_ptc_ff = [format %.4g [expr {1e15 * $sense_ptc}]]" \
        "sense_node_transistor_ff = [dict get $parameters sense_node_ff]" \
        "sense_node_error_pct = [format %.3g $error]" \
        "tolerance_pct = [format %.3g $tolerance]" \
        "tolerance is three standard errors of the slope plus the C(V) change over half the swing" \
        "result = $verdict"]
    puts [exec cat [file join $folder ptc.txt]]
    if {$verdict ne "pass"} {
        exit 1
    }
}

# column offsets over 1024 columns, as a tester reads them, against the temporal read noise
proc columns {params mismatch folder} {
    set frames 8
    set seed 1
    set parameters [read_figures $params]

    set samples {}
    foreach path [lsort [glob -nocomplain [file join $mismatch spec testlevel tt_sample_* post.log]]] {
        lappend samples [dict get [read_figures $path] offset_uv]
    }
    if {[llength $samples] != 30} {
        error "[llength $samples] mismatch samples of testlevel.offset_uv in $mismatch, 30 expected"
    }
    set mismatch_sigma [sigma $samples]

    set image [compile $folder plucol_columns_tb.sv]
    set rows_file [file join $folder rows.txt]
    exec vvp -n $image +params=$params +frames=$frames +seed=$seed \
        +offset_sigma_uv=$mismatch_sigma +out=$rows_file 2>@1
    set handle [open $rows_file r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != 2 * $frames + 1} {
        error "the column run held [expr {[llength $lines] - 1}] rows, [expr {2 * $frames}] expected"
    }
    set drawn [lrange [lindex $lines 0] 1 end]
    set count [llength $drawn]

    # tester arithmetic on each column and frame
    set offsets [lrepeat $count {}]
    for {set frame 0} {$frame < $frames} {incr frame} {
        set offset_row [lrange [lindex $lines [expr {1 + 2 * $frame}]] 1 end]
        set gain_row [lrange [lindex $lines [expr {2 + 2 * $frame}]] 1 end]
        if {[llength $offset_row] != $count || [llength $gain_row] != $count} {
            error "row pair $frame does not hold $count columns"
        }
        set k 0
        foreach v0 $offset_row v1 $gain_row {
            set result [gain_offset $v0 $v1 0.7 0.9 1.2 4.0]
            lset offsets $k [list {*}[lindex $offsets $k] [dict get $result offset]]
            incr k
        }
    }
    set means {}
    set temporal_sum 0.0
    foreach column $offsets {
        lappend means [expr {[tcl::mathop::+ {*}$column] / $frames}]
        set temporal_sum [expr {$temporal_sum + [sigma $column] ** 2}]
    }
    set temporal [expr {sqrt($temporal_sum / $count)}]
    set spread [sigma $means]
    set fpn_squared [expr {$spread ** 2 - $temporal ** 2 / $frames}]
    set fpn_drawn [sigma $drawn]

    set data [list "# offset_uv of each column, mean of $frames test-row pairs, seed $seed"]
    foreach mean $means {
        lappend data [format %.2f [expr {1e6 * $mean}]]
    }
    write_result [file join $folder columns.dat] $data
    write_result [file join $folder columns.txt] [list \
        "run = model in Icarus, $count columns, $frames offset and gain row pairs, seed $seed" \
        "corner = [file rootname [file tail $params]]" \
        "mismatch_sigma_uv = [format %.4g $mismatch_sigma]" \
        "mismatch run = 30 samples of testlevel.offset_uv at tt, extracted leaves" \
        "fpn_drawn_uv = [format %.4g [expr {1e6 * $fpn_drawn}]]" \
        "fpn_measured_uv = [format %.4g [expr {1e6 * sqrt(max($fpn_squared, 0))}]]" \
        "fpn_measured_uncertainty_uv2 = [format %.4g [expr {1e12 * $spread ** 2 * sqrt(2.0 / ($count - 1))}]]" \
        "temporal_noise_uv = [format %.4g [expr {1e6 * $temporal}]]" \
        "read_noise_model_uv = [dict get $parameters read_noise_uv]" \
        "fpn_to_temporal_ratio = [format %.3g [expr {$fpn_drawn / $temporal}]]" \
        "fpn_measured is the spread of the column means less the temporal part, temporal^2 / frames"]
    puts [exec cat [file join $folder columns.txt]]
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
