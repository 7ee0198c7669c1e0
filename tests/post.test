set post_script [file join [file dirname [info script]] .. scripts post.tcl]
tcltest::makeDirectory core_run

# core bench waveform: the column rises 0.2 V at 2.5 us, out falls 0.8 V with tau = 100 ns
proc write_core_run {gain offset {step 0.2}} {
    set path [file join [tcltest::temporaryDirectory] core_run core.dat]
    set handle [open $path w]
    puts $handle " time col out vref"
    set start [expr {1.2 - $gain * $offset}]
    for {set i 0} {$i <= 4500} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t < 2.5e-6} {
            set col 0.7
            set out $start
        } else {
            set col [expr {0.7 + $step}]
            set out [expr {$start - $gain * $step * (1 - exp(-($t - 2.5e-6) / 100e-9))}]
        }
        puts $handle "$t $col $out 1.2"
    }
    close $handle
}

proc run_post {args} {
    set ::env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] core_run]
    set status [catch {exec tclsh $::post_script {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

tcltest::test core-1 {gain four, 3 mV offset, settling in tau ln(1000)} -body {
    write_core_run 4.0 0.003
    lassign [run_post core] status output
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        set figure($name) $value
    }
    list $status [expr {abs($figure(gain) - 4) < 1e-4}] [expr {$figure(gain_error_pct) < 1e-3}] \
        [expr {abs($figure(offset_mv) - 3) < 1e-3}] [expr {abs($figure(settle_ns) - 690.8) < 1.5}]
} -result {0 1 1 1 1}

tcltest::test core-2 {gain 3.9 and a negative offset} -body {
    write_core_run 3.9 -0.002
    lassign [run_post core] status output
    list $status [lrange [split $output \n] 1 2]
} -result {0 {{gain_error_pct = 2.5} {offset_mv = -2}}}

tcltest::test core-3 {a column that never steps fails} -body {
    write_core_run 4.0 0.003 0.0
    lassign [run_post core] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {the column never steps}}

tcltest::test core-4 {low gain 1.6 against a nominal of 1.6 over the 0.5 V step} -body {
    write_core_run 1.6 0.003 0.5
    lassign [run_post core 1.6] status output
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        set figure($name) $value
    }
    list $status [expr {abs($figure(gain) - 1.6) < 1e-4}] [expr {$figure(gain_error_pct) < 1e-3}] \
        [expr {abs($figure(offset_mv) - 3) < 1e-3}]
} -result {0 1 1 1}

tcltest::test core-5 {the same low gain against the default nominal of 4 is 60 % off} -body {
    write_core_run 1.6 0.003 0.5
    lassign [run_post core] status output
    list $status [lindex [split $output \n] 1]
} -result {0 {gain_error_pct = 60}}

tcltest::test core-6 {gain 4 against a nominal of 1.6 reads 150 % off} -body {
    write_core_run 4.0 0.003
    lassign [run_post core 1.6] status output
    list $status [lindex [split $output \n] 1]
} -result {0 {gain_error_pct = 150}}

tcltest::test core-7 {a garbled nominal gain fails} -body {
    write_core_run 1.6 0.003 0.5
    lassign [run_post core 1,6] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {nominal gain 1,6 is not a positive number}}

tcltest::makeDirectory column_run

# column bench waveform: offset, gain, dark, full-scale and offset rows from 3 us, 48 cycles of 0.1 us,
# with a 2 mV input offset, a gain of four, the bias lines starting with tau = 50 ns and vbnc
# dipping 100 mV at the start of the first pixel row and 5 mV in the next one
proc write_column_run {{rows 5}} {
    set path [file join [tcltest::temporaryDirectory] column_run column.dat]
    set handle [open $path w]
    puts $handle " time p1e p2 thi col out vref vtlo vthi en vbn vbnc vbp_drive vbpc_drive"
    set offset_out [expr {1.2 - 4 * 0.002}]
    for {set i 0} {$i <= 2700} {incr i} {
        set t [expr {$i * 10e-9}]
        set en [expr {$t > 0.95e-6 ? 1.8 : 0.0}]
        set rise [expr {$t > 0.95e-6 ? 1 - exp(-($t - 0.95e-6) / 50e-9) : 0.0}]
        set row [expr {int(floor(($t - 3e-6) / 4.8e-6 + 1e-9))}]
        set cycle [expr {($t - 3e-6 - $row * 4.8e-6) / 0.1e-6}]
        set p1e 0.0; set p2 0.0; set thi 0.0; set col 0.7; set out $offset_out
        set vbnc [expr {0.91 * $rise}]
        if {$t >= 3e-6 && $row < $rows} {
            set p1e [expr {$cycle < 12 || $cycle >= 47 ? 1.8 : 0.0}]
            set p2 [expr {$cycle >= 14 && $cycle < 47 ? 1.8 : 0.0}]
            switch $row {
                1 {
                    if {$cycle >= 16 && $cycle < 47} {
                        set thi 1.8
                        set col 0.9
                        set out [expr {$offset_out - 0.8 * (1 - exp(-($cycle - 16) * 0.1e-6 / 100e-9))}]
                    }
                }
                2 {
                    set col 1.0
                    if {$cycle < 1} {
                        set vbnc [expr {$vbnc - 0.1}]
                    }
                }
                4 {
                    set out [expr {$offset_out + 0.0005}]
                }
                3 {
                    set col [expr {$cycle < 15 ? 0.78 : 1.0}]
                    if {$cycle >= 14} {
                        set out [expr {$offset_out - 4 * 0.22}]
                    }
                    if {$cycle >= 3 && $cycle < 4} {
                        set vbnc [expr {$vbnc - 0.005}]
                    }
                }
            }
        }
        puts $handle [list $t $p1e $p2 $thi $col $out 1.2 0.7 0.9 $en [expr {0.78 * $rise}] $vbnc \
            [expr {1.1 * $rise}] [expr {1.28 * $rise}]]
    }
    close $handle
}

proc run_column_post {} {
    set ::env(SIGNOFF_DIR) [file join [tcltest::temporaryDirectory] column_run]
    set status [catch {exec tclsh $::post_script column 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict lappend figures $name $value
    }
    return [list $status $figures $output]
}

tcltest::test column-1 {gain four, 2 mV offset, tau ln(1000) settling, 1 % function errors} -body {
    write_column_run
    lassign [run_column_post] status figures
    list $status [near [dict get $figures gain_error_pct] 0 1e-3] \
        [near [dict get $figures offset_uv] 2000 1] \
        [near [dict get $figures settle_ns] 690.8 10] \
        [near [dict get $figures offset_memory_mv] 0.5 1e-3] \
        [lmap error [dict get $figures function_error_pct] {near $error 1.0 1e-3}]
} -result {0 1 1 1 1 {1 1}}

tcltest::test column-2 {start-up in tau ln(100), entry dip and the next row's dip told apart} -body {
    write_column_run
    lassign [run_column_post] status figures
    list $status [near [dict get $figures startup_us] 0.230 0.011] \
        [near [dict get $figures vbnc_entry_excursion_mv] 100 0.5] \
        [near [dict get $figures vbnc_excursion_mv] 5 0.5] \
        [near [dict get $figures vbn_excursion_mv] 0 0.01] \
        [expr {[dict get $figures bias_entry_settle_ns] > 200 && [dict get $figures bias_entry_settle_ns] < 260}]
} -result {0 1 1 1 1 1}

tcltest::test column-3 {a run with four rows fails} -body {
    write_column_run 4
    lassign [run_column_post] status figures output
    list $status [lindex [split $output \n] 0]
} -result {1 {4 rows found, five expected}}
