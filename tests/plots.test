set plot_script [file join [file dirname [info script]] .. scripts plot_data.tcl]
tcltest::makeDirectory plot_run

proc plot_path {name} {
    file join [tcltest::temporaryDirectory] plot_run $name
}

proc plot_write {name text} {
    set handle [open [plot_path $name] w]
    puts -nonewline $handle $text
    close $handle
    return [plot_path $name]
}

proc plot_run {args} {
    set status [catch {exec tclsh $::plot_script {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc plot_lines {name} {
    set handle [open [plot_path $name] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

# rows of 1 us: p1e falls at 0.2 us with the column at 0.85 V, the column steps at 0.3 us and
# p2 falls at 0.9 us; out = 1.2 - 4 s + 0.1 (s - 0.1)^2 for steps s of 0 to 0.2 V
proc plot_linearity_case {} {
    set text " time p1e p2 col out vref\n"
    for {set row 0} {$row < 6} {incr row} {
        set step [expr {0.04 * $row}]
        set held [expr {1.2 - 4 * $step + 0.1 * ($step - 0.1) ** 2}]
        for {set i 0} {$i < 100} {incr i} {
            set t [expr {$row * 1e-6 + $i * 10e-9}]
            set p1e [expr {$i < 20 ? 1.8 : 0.0}]
            set p2 [expr {$i >= 30 && $i < 90 ? 1.8 : 0.0}]
            set col [expr {$i >= 30 && $i < 90 ? 0.85 + $step : 0.85}]
            set out [expr {$i >= 30 ? $held : 1.2}]
            append text "$t $p1e $p2 $col $out 1.2\n"
        }
    }
    plot_write linearity.dat $text
}

tcltest::test plot-linearity-1 {a quadratic bow gives its known deviation from the line} -body {
    plot_linearity_case
    lassign [plot_run linearity [plot_path linearity.dat] [plot_path linearity_out.dat]] status
    set lines [plot_lines linearity_out.dat]
    lassign [lindex $lines 1] step out fit deviation
    lassign [lindex $lines 3] step3 - - deviation3
    list $status [llength $lines] [expr {abs($step) < 1e-6}] [expr {abs($step3 - 0.08) < 1e-6}] \
        [expr {abs($fit - ($out - 0.000533333)) < 2e-6}] \
        [expr {abs($deviation - 0.0666667) < 3e-4}] [expr {abs($deviation3 + 0.0533333) < 3e-4}]
} -result {0 7 1 1 1 1 1}

tcltest::test plot-linearity-2 {a waveform with no p2 fails} -body {
    plot_write linearity_flat.dat " time p1e p2 col out vref\n0 0 0 0.85 1.2 1.2\n1e-9 0 0 0.85 1.2 1.2\n2e-9 0 0 0.85 1.2 1.2\n"
    plot_run linearity [plot_path linearity_flat.dat] [plot_path linearity_flat_out.dat]
} -result {1 {p2 never rises}}

# offset row then gain row, 1 us each: p2 rises 0.3 us into the row and thi 0.2 us later,
# out falls from 1.2 V to 0.4 V with tau = 50 ns; thi_lead moves thi against p2. The edges
# cross half-level half a sample early, so the window starts 0.5 ns ahead of the first sample
proc plot_settling_case {name {thi_lead 0}} {
    set text " time p1e p2 thi col out vref\n"
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-9}]
        set within [expr {$i % 1000}]
        set p1e [expr {$within < 200 ? 1.8 : 0.0}]
        set p2 [expr {$within >= 300 && $within < 950 ? 1.8 : 0.0}]
        set thi [expr {$i >= 1500 - $thi_lead && $within < 950 ? 1.8 : 0.0}]
        set out [expr {$i < 1500 ? 1.2 : 0.4 + 0.8 * exp(-($t - 1.5e-6) / 50e-9)}]
        append text "$t $p1e $p2 $thi 0.85 $out 1.2\n"
    }
    plot_write $name $text
}

tcltest::test plot-settling-1 {the window starts at p2 of the gain row and the error decays from the step} -body {
    plot_settling_case settling.dat
    lassign [plot_run settling [plot_path settling.dat] [plot_path settling_out.dat]] status
    set lines [plot_lines settling_out.dat]
    regexp {held (\S+) V, thi rises at (\S+) ns} [lindex $lines 0] - held thi
    set at300 [lsearch -inline -index 0 [lrange $lines 1 end] 300.500]
    list $status [expr {abs($held - 0.4) < 1e-3}] [expr {abs($thi - 200) < 1}] \
        [lindex $lines 1 0] [expr {abs([lindex $at300 2] - 1e3 * 0.8 * (exp(-2) - exp(-399.5 / 50))) < 0.01}]
} -result {0 1 1 0.500 1}

tcltest::test plot-settling-2 {thi rising ahead of p2 fails} -body {
    plot_settling_case settling_early.dat 600
    plot_run settling [plot_path settling_early.dat] [plot_path settling_early_out.dat]
} -result {1 {thi does not rise inside the gain row}}

proc plot_noise_log {name ktc reset column amplify total} {
    plot_write $name "s1_noise_v = 7e-05\nnoise_ktc_uv = $ktc\nnoise_reset_uv = $reset\nnoise_column_uv = $column\nnoise_amplify_uv = $amplify\nread noise is an estimate\nread_noise_uv = $total\n"
}

tcltest::test plot-noise-1 {parts land in the corner columns in the order given} -body {
    plot_noise_log noise_a.log 1 2 4 10 11
    plot_noise_log noise_b.log 10 4 2 1 11
    lassign [plot_run noise [plot_path noise_ab.dat] tt [plot_path noise_a.log] fast_hot [plot_path noise_b.log]] first
    lassign [plot_run noise [plot_path noise_ba.dat] tt [plot_path noise_b.log] fast_hot [plot_path noise_a.log]] second
    list $first $second [plot_lines noise_ab.dat] [lindex [plot_lines noise_ba.dat] 1]
} -result {0 0 {{# part tt fast_hot} {"kT/C of Cin, Cf" 1 10} {"reset phase" 2 4} {"column line" 4 2} {"amplify phase" 10 1} {"total" 11 11}} {"kT/C of Cin, Cf" 10 1}}

tcltest::test plot-noise-2 {a total that is not the sum of the parts fails} -body {
    plot_noise_log noise_sum.log 1 2 4 10 22
    plot_run noise [plot_path noise_sum.dat] tt [plot_path noise_sum.log]
} -match glob -result {1 {the parts in * add up to 11.0 uV, not the total 22 uV}}

tcltest::test plot-noise-3 {a missing part fails} -body {
    plot_write noise_short.log "noise_ktc_uv = 1\nread_noise_uv = 1\n"
    plot_run noise [plot_path noise_short.dat] tt [plot_path noise_short.log]
} -match glob -result {1 {* has no noise_reset_uv}}

tcltest::test plot-noise-4 {a garbled value fails} -body {
    plot_noise_log noise_garbled.log 1 2 4 1O 11
    plot_run noise [plot_path noise_garbled.dat] tt [plot_path noise_garbled.log]
} -match glob -result {1 {noise_amplify_uv in * is not a number: 1O}}

tcltest::test plot-noise-5 {a missing log fails} -body {
    plot_run noise [plot_path noise_none.dat] tt [plot_path no_such.log]
} -match glob -result {1 {no bench log *}}

proc plot_totals_log {name high low dual} {
    plot_write $name "read_noise_uv = $high\nread_noise_low_uv = $low\nread_noise_dual_uv = $dual\n"
}

tcltest::test plot-totals-1 {each mode's total lands in its corner's column in the order given} -body {
    plot_totals_log totals_a.log 170 214 204
    plot_totals_log totals_b.log 191 239 227
    lassign [plot_run totals [plot_path totals_ab.dat] tt [plot_path totals_a.log] fast_hot [plot_path totals_b.log]] first
    lassign [plot_run totals [plot_path totals_ba.dat] tt [plot_path totals_b.log] fast_hot [plot_path totals_a.log]] second
    list $first $second [plot_lines totals_ab.dat] [lindex [plot_lines totals_ba.dat] 2]
} -result {0 0 {{# mode tt fast_hot} {"high gain" 170 191} {"low gain" 214 239} {"dual, high gain" 204 227}} {"low gain" 239 214}}

tcltest::test plot-totals-2 {a log without the dual total fails} -body {
    plot_write totals_short.log "read_noise_uv = 170\nread_noise_low_uv = 214\n"
    plot_run totals [plot_path totals_short.dat] tt [plot_path totals_short.log]
} -match glob -result {1 {* has no read_noise_dual_uv}}

tcltest::test plot-totals-3 {a garbled total fails} -body {
    plot_totals_log totals_garbled.log 170 2l4 204
    plot_run totals [plot_path totals_garbled.dat] tt [plot_path totals_garbled.log]
} -match glob -result {1 {read_noise_low_uv in * is not a number: 2l4}}

# rows of six cycles with p1e high in cycles 0 and 1; sel marks the row number's lowest bit
proc plot_dump {name {bad ""}} {
    set text "cycle sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe\n"
    for {set cycle 3} {$cycle < 27} {incr cycle} {
        set row [expr {$cycle / 6}]
        set p1e [expr {$cycle % 6 < 2}]
        set line "$cycle [expr {$row % 2}] 0 1 $p1e 0 0 0 0 0 0 [expr {$cycle % 6 == 5}]"
        if {$cycle == 14 && $bad ne ""} {
            set line [string replace $line end end $bad]
        }
        append text $line\n
    }
    plot_write $name $text
}

tcltest::test plot-timing-1 {the kept rows start at their own p1e rise and end with a closing line} -body {
    plot_dump dump.txt
    lassign [plot_run timing [plot_path dump.txt] [plot_path timing.dat] 1 2] status
    set lines [plot_lines timing.dat]
    list $status [llength $lines] [lindex $lines 1] [lindex $lines 6] [lindex $lines 7] [lindex $lines end]
} -result {0 14 {0 0 0 1 1 0 0 0 0 0 0 0} {5 0 0 1 0 0 0 0 0 0 0 1} {6 1 0 1 1 0 0 0 0 0 0 0} {12 1 0 1 0 0 0 0 0 0 0 1}}

tcltest::test plot-timing-2 {an unknown level fails} -body {
    plot_dump dump_x.txt x
    plot_run timing [plot_path dump_x.txt] [plot_path timing_x.dat] 1 2
} -match glob -result {1 {line 13 of * has a level that is not 0 or 1: x}}

tcltest::test plot-timing-3 {asking for more rows than the dump holds fails} -body {
    plot_dump dump_short.txt
    plot_run timing [plot_path dump_short.txt] [plot_path timing_short.dat] 1 3
} -result {1 {4 row starts found, rows 1 to 3 and the start after them needed}}

tcltest::test plot-timing-4 {a dump without its header fails} -body {
    plot_write dump_bare.txt "3 0 0 1 1 0 0 0 0 0 0 0\n"
    plot_run timing [plot_path dump_bare.txt] [plot_path timing_bare.dat] 0 1
} -match glob -result {1 {* does not start with the line: cycle sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe}}

tcltest::test plot-histogram-1 {counts fall in equal bins and the greatest value in the last} -body {
    plot_write values.dat "# offset_uv\n3\n1\n2\n1\n1\n"
    lassign [plot_run histogram [plot_path values.dat] [plot_path histogram.dat] 2] status
    list $status [plot_lines histogram.dat]
} -result {0 {{# center count, bin width 1} {1.5 3} {2.5 2}}}

tcltest::test plot-histogram-2 {a negative spread keeps its order} -body {
    plot_write values_negative.dat "-10\n-30\n-30\n-20\n"
    lassign [plot_run histogram [plot_path values_negative.dat] [plot_path histogram_negative.dat] 4] status
    list $status [lrange [plot_lines histogram_negative.dat] 1 end]
} -result {0 {{-27.5 2} {-22.5 0} {-17.5 1} {-12.5 1}}}

tcltest::test plot-histogram-3 {a garbled line fails} -body {
    plot_write values_garbled.dat "1\n2 3\n"
    plot_run histogram [plot_path values_garbled.dat] [plot_path histogram_garbled.dat] 2
} -match glob -result {1 {line 2 of * is not one number: 2 3}}

tcltest::test plot-histogram-4 {a missing file fails} -body {
    plot_run histogram [plot_path no_such.dat] [plot_path histogram_none.dat] 2
} -match glob -result {1 {no data file *}}
