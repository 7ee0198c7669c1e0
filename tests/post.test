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
