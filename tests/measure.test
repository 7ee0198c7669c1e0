source [file join [file dirname [info script]] .. scripts measure.tcl]
namespace import ::plucol::measure::*

tcltest::makeDirectory cases

proc write_case {name text} {
    set path [file join [tcltest::temporaryDirectory] cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# synthetic waveform: exponential from 1.2 V to 0.4 V with tau = 100 ns from t0 = 1 us
proc exponential_step {} {
    set times {}; set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < 1e-6} {
            lappend values 1.2
        } else {
            lappend values [expr {0.4 + 0.8 * exp(-($t - 1e-6) / 100e-9)}]
        }
    }
    return [list $times $values]
}

# waveform file

tcltest::test read-1 {columns by name} -body {
    set path [write_case good.dat " time v(out)\n 0 1.0\n 1e-9 1.5\n 2e-9 2.0\n"]
    column [read_table $path] v(out)
} -result {1.0 1.5 2.0}

tcltest::test read-2 {missing file fails} -body {
    read_table [file join [tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {no waveform file*}

tcltest::test read-3 {garbled field fails} -body {
    read_table [write_case garbled.dat " time v(out)\n 0 1.0\n 1e-9 nan(x)\n 2e-9 2.0\n"]
} -returnCodes error -match glob -result {*not a number*}

tcltest::test read-4 {short line fails} -body {
    read_table [write_case short.dat " time v(out)\n 0 1.0\n 1e-9\n 2e-9 2.0\n"]
} -returnCodes error -match glob -result {*fields*}

tcltest::test read-5 {missing header fails} -body {
    read_table [write_case nohead.dat " 0 1.0\n 1e-9 1.5\n 2e-9 2.0\n"]
} -returnCodes error -match glob -result {*header*}

tcltest::test read-6 {absent column fails} -body {
    column [read_table [write_case good2.dat " time v(out)\n 0 1.0\n 1e-9 1.5\n 2e-9 2.0\n"]] v(col)
} -returnCodes error -match glob -result {*no column v(col)*}

# edges and samples

tcltest::test edge-1 {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    list [crossings $times $values 0.5 rise] [crossings $times $values 0.5 fall]
} -result {1.5 3.5}

tcltest::test edge-2 {interpolated crossing} -body {
    crossings {0 10} {0 4} 1 rise
} -result 2.5

tcltest::test edge-3 {bad direction fails} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction*}

tcltest::test sample-1 {interpolated value} -body {
    value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

tcltest::test sample-2 {time outside the waveform fails} -body {
    value_at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside*}

# settling

tcltest::test settle-1 {exponential settles to 0.1 % of 0.8 V in tau ln(1000)} -body {
    lassign [exponential_step] times values
    set t [settle_time $times $values 1e-6 4e-6 0.8e-3]
    near $t [expr {100e-9 * log(1000)}] 2e-9
} -result 1

tcltest::test settle-2 {a wider band settles sooner, not later} -body {
    lassign [exponential_step] times values
    expr {[settle_time $times $values 1e-6 4e-6 8e-3] < [settle_time $times $values 1e-6 4e-6 0.8e-3]}
} -result 1

tcltest::test settle-3 {a signal still moving at the end fails} -body {
    set times {}; set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times $i
        lappend values [expr {0.01 * $i}]
    }
    settle_time $times $values 0 100 0.05
} -returnCodes error -match glob -result {*not settled*}

# line fit and nonlinearity

tcltest::test fit-1 {exact line} -body {
    lassign [line_fit {0 0.1 0.2} {1.2 0.8 0.4}] slope intercept
    list [near $slope -4 1e-12] [near $intercept 1.2 1e-12]
} -result {1 1}

tcltest::test fit-2 {known bow gives a known nonlinearity} -body {
    # middle point 8 mV high: residuals 8/3 mV at the ends and 16/3 mV in the middle
    near [inl_pct {0 0.1 0.2} {1.2 0.808 0.4} 0.8] [expr {100.0 * 16.0e-3 / 3 / 0.8}] 1e-9
} -result 1

tcltest::test fit-3 {too few points fail} -body {
    line_fit {0 1} {0 1}
} -returnCodes error -match glob -result {*three or more*}

# tester arithmetic

tcltest::test tester-1 {gain four and a known input offset, with its sign} -body {
    # out = vref - 4 * (step + offset) with offset +1 mV
    set result [gain_offset [expr {1.2 - 4 * 0.001}] [expr {1.2 - 4 * 0.201}] 0.7 0.9 1.2 4]
    list [near [dict get $result gain] 4 1e-9] [near [dict get $result offset] 0.001 1e-9] \
        [near [dict get $result gain_error_pct] 0 1e-6]
} -result {1 1 1}

tcltest::test tester-2 {swapped rows give a negative gain and a large error} -body {
    set result [gain_offset 0.4 1.2 0.7 0.9 1.2 4]
    list [near [dict get $result gain] -4 1e-9] [near [dict get $result gain_error_pct] 200 1e-6]
} -result {1 1}

tcltest::test tester-3 {low gain error in percent} -body {
    set result [gain_offset 1.2 0.42 0.7 0.9 1.2 4]
    near [dict get $result gain_error_pct] 2.5 1e-9
} -result 1

tcltest::test tester-4 {equal test levels fail} -body {
    gain_offset 1.2 0.4 0.8 0.8 1.2 4
} -returnCodes error -match glob -result {*equal*}

# whole-channel function

proc row {signal reset out} {
    dict create signal $signal reset $reset out $out vref 1.2
}

tcltest::test function-1 {ideal rows score zero} -body {
    lmap error [function_errors [list [row 1.0 1.0 1.2] [row 0.85 1.0 0.6]] {dark half} 4 0.8] {
        near $error 0 1e-9
    }
} -result {1 1}

tcltest::test function-2 {8 mV output error is 1 % of full scale} -body {
    set errors [function_errors [list [row 0.85 1.0 0.608] [row 1.0 1.0 1.2]] {half dark} 4 0.8]
    list [near [lindex $errors 0] 1.0 1e-9] [lindex $errors 1]
} -result {1 0.0}

tcltest::test function-3 {a half-scale row that shows no column step scores 100} -body {
    function_errors [list [row 1.0 1.0 1.2]] {half} 4 0.8
} -result 100.0

tcltest::test function-4 {a wrong sign of the output step is caught} -body {
    set errors [function_errors [list [row 0.85 1.0 1.8]] {half} 4 0.8]
    expr {[lindex $errors 0] > 100}
} -result 1

tcltest::test function-5 {row count must match} -body {
    function_errors [list [row 1.0 1.0 1.2]] {dark half} 4 0.8
} -returnCodes error -match glob -result {*rows found*}

tcltest::test rows-1 {rows from p1e and p2 edges} -body {
    set table [dict create time {0 1e-6 2e-6 3e-6 4e-6 5e-6} \
        p1e {1.8 1.8 0 0 0 0} p2 {0 0 1.8 1.8 0 0} \
        col {1.0 1.0 1.1 1.2 1.2 1.2} out {1.2 1.2 1.0 0.8 0.8 0.8} \
        vref {1.2 1.2 1.2 1.2 1.2 1.2}]
    set found [rows $table 0.9 0.5e-6]
    set first [lindex $found 0]
    list [llength $found] [near [dict get $first sampled] 1.5e-6 1e-12] \
        [near [dict get $first signal] 1.05 1e-9] [near [dict get $first out] 0.8 1e-9]
} -result {1 1 1 1}

# noise sum

tcltest::test noise-1 {3, 4 and 12 add to 13} -body {
    quadrature {3 4 12}
} -result 13.0

tcltest::test noise-2 {a garbled part fails} -body {
    quadrature {3 x}
} -returnCodes error -match glob -result {*not a positive number*}

# start-up, slowest of several

proc startup_table {first_tau second_tau} {
    set table [dict create time {} first {} second {}]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-9}]
        dict lappend table time $t
        dict lappend table first [expr {0.6 * (1 - exp(-$t / $first_tau))}]
        dict lappend table second [expr {1.1 * (1 - exp(-$t / $second_tau))}]
    }
    return $table
}

tcltest::test startup-1 {slowest signal wins, slow one first} -body {
    set t [startup_time [startup_table 400e-9 100e-9] {first second} 0 10e-6 0.01]
    near $t [expr {400e-9 * log(100)}] 10e-9
} -result 1

tcltest::test startup-2 {slowest signal wins, slow one last} -body {
    set t [startup_time [startup_table 100e-9 400e-9] {first second} 0 10e-6 0.01]
    near $t [expr {400e-9 * log(100)}] 10e-9
} -result 1

tcltest::test startup-3 {an absent signal fails} -body {
    startup_time [startup_table 100e-9 400e-9] {first vbp} 0 10e-6 0.01
} -returnCodes error -match glob -result {*no column vbp*}

# noise through the double sampling

proc log_grid {start stop per_decade} {
    set grid {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [expr {$start * 10 ** (double($i) / $per_decade)}]
    }
    return $grid
}

tcltest::test sampled-1 {white noise sampled twice doubles its power} -body {
    set frequencies [log_grid 1e3 1e8 20]
    set densities [lmap f $frequencies {expr {10e-9}}]
    set power [sampled_power $frequencies $densities 3.45e-6 4]
    near $power [expr {2 * 1e-16 * (1e8 - 1e3)}] [expr {0.02 * 2e-8}]
} -result 1

tcltest::test sampled-2 {weight 2 gives half the power of weight 4} -body {
    set frequencies [log_grid 1e3 1e8 20]
    set densities [lmap f $frequencies {expr {10e-9}}]
    near [sampled_power $frequencies $densities 3.45e-6 2] 1e-8 2e-10
} -result 1

tcltest::test sampled-3 {slow noise is removed as (pi f T)^2, so doubling T gives four times the power} -body {
    set frequencies [log_grid 100 1e4 40]
    set densities [lmap f $frequencies {expr {10e-9}}]
    set pi [expr {acos(-1)}]
    set expected [expr {4 * $pi ** 2 * 1e-12 * (1e12 - 1e6) / 3 * 1e-16}]
    list [near [sampled_power $frequencies $densities 1e-6 4] $expected [expr {0.02 * $expected}]] \
        [near [sampled_power $frequencies $densities 2e-6 4] [expr {4 * $expected}] [expr {0.08 * $expected}]]
} -result {1 1}

tcltest::test sampled-4 {falling frequencies fail} -body {
    sampled_power {1e3 1e2} {1e-9 1e-9} 1e-6 4
} -returnCodes error -match glob -result {*must rise*}

tcltest::test excursion-1 {a dip inside the window counts, one outside does not} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0.50 0.30 0.50 0.52 0.47 0.50 0.50 0.90}
    near [excursion $times $values 2 6] 0.05 1e-12
} -result 1

tcltest::test excursion-2 {the window edges are interpolated} -body {
    near [excursion {0 1 2} {0.0 1.0 0.0} 0.25 0.5] 0.25 1e-12
} -result 1

tcltest::test excursion-3 {a window that ends before it starts fails} -body {
    excursion {0 1 2} {0 1 0} 1.5 0.5
} -returnCodes error -match glob -result {*must end after*}

tcltest::test excursion-4 {a window outside the waveform fails} -body {
    excursion {0 1 2} {0 1 0} 1.0 3.0
} -returnCodes error -match glob -result {*outside the waveform*}

tcltest::test band-1 {a white density gives density squared times the band} -body {
    set frequencies [log_grid 1e2 1e11 40]
    set densities [lmap f $frequencies {expr {30e-9}}]
    near [band_power $frequencies $densities] [expr {9e-16 * (1e11 - 1e2)}] 1e-8
} -result 1

tcltest::test band-2 {a single pole gives (pi/2) density squared times the pole} -body {
    set frequencies [log_grid 1 1e12 40]
    set densities [lmap f $frequencies {expr {10e-9 / sqrt(1 + ($f / 1e6) ** 2)}}]
    set expected [expr {acos(-1) / 2 * 1e-16 * 1e6}]
    near [band_power $frequencies $densities] $expected [expr {0.02 * $expected}]
} -result 1

tcltest::test band-3 {unequal lengths fail} -body {
    band_power {1e2 1e3 1e4} {1e-9 1e-9}
} -returnCodes error -match glob -result {*equal-length*}

tcltest::test band-4 {a garbled density fails} -body {
    band_power {1e2 1e3} {1e-9 nan-ish}
} -returnCodes error -match glob -result {*not a pair*}

tcltest::test band-5 {falling frequencies fail} -body {
    band_power {1e3 1e2} {1e-9 1e-9}
} -returnCodes error -match glob -result {*must rise*}

tcltest::test sampled-5 {negative density fails} -body {
    sampled_power {1e2 1e3} {1e-9 -1e-9} 1e-6 4
} -returnCodes error -match glob -result {*negative*}

tcltest::test sampled-6 {unequal lengths fail} -body {
    sampled_power {1e2 1e3 1e4} {1e-9 1e-9} 1e-6 4
} -returnCodes error -match glob -result {*equal-length*}

# read noise

tcltest::test ktc-1 {10 fF at 300 K gives 643.6 uV, and four times the capacitance half of it} -body {
    list [near [ktc_rms 300 10e-15] 643.6e-6 0.1e-6] [near [ktc_rms 300 40e-15] 321.8e-6 0.1e-6]
} -result {1 1}

tcltest::test ktc-2 {a garbled or zero capacitance fails} -body {
    list [catch {ktc_rms 300 x}] [catch {ktc_rms 300 0}]
} -result {1 1}

tcltest::test readnoise-1 {kT/C alone: 400 and 100 fF at 300 K give 113.8 uV} -body {
    set parts [read_noise 0 0 0 0 300 400e-15 100e-15 525e-15]
    list [near [dict get $parts ktc] 113.8e-6 0.1e-6] [near [dict get $parts total] 113.8e-6 0.1e-6]
} -result {1 1}

tcltest::test readnoise-2 {S1 is taken out of the reset phase and each part is referred to the input} -body {
    # reset 5 uV^2 less S1's 1 uV^2 leaves 2 mV at the summing node, times 525/400
    set parts [read_noise 5e-6 1e-3 1e-8 16e-8 300 400e-15 100e-15 525e-15]
    list [near [dict get $parts reset] [expr {2e-3 * 525.0 / 400}] 1e-9] \
        [near [dict get $parts column] 1e-4 1e-12] [near [dict get $parts amplify] 1e-4 1e-12]
} -result {1 1 1}

tcltest::test readnoise-3 {S1 larger than the whole reset phase fails} -body {
    read_noise 1e-8 1e-3 0 0 300 400e-15 100e-15 525e-15
} -returnCodes error -match glob -result {*S1 alone*}

tcltest::test readnoise-4 {a garbled part fails} -body {
    read_noise 1e-8 x 0 0 300 400e-15 100e-15 525e-15
} -returnCodes error -match glob -result {*not a positive number*}

tcltest::test modenoise-1 {low gain stores 650 fF: kT/C at 300 K is 129.7 uV, no floating plate} -body {
    set parts [mode_read_noise 0 0 0 0 300 400e-15 650e-15 250e-15 675e-15 0]
    list [near [dict get $parts ktc] 129.7e-6 0.1e-6] [dict get $parts plate]
} -result {1 0.0}

tcltest::test modenoise-2 {a 150 fF plate left open against 525 fF adds 54.96 uV at 300 K} -body {
    set parts [mode_read_noise 0 0 0 0 300 400e-15 650e-15 100e-15 675e-15 150e-15]
    list [near [dict get $parts plate] 54.96e-6 0.05e-6] [near [dict get $parts total] 140.9e-6 0.1e-6]
} -result {1 1}

tcltest::test modenoise-3 {amplify-phase noise is referred through the feedback capacitance} -body {
    set low [mode_read_noise 0 0 0 16e-8 300 400e-15 650e-15 250e-15 675e-15 0]
    set high [mode_read_noise 0 0 0 16e-8 300 400e-15 500e-15 100e-15 525e-15 0]
    list [near [dict get $low amplify] 2.5e-4 1e-12] [near [dict get $high amplify] 1e-4 1e-12]
} -result {1 1}

tcltest::test modenoise-4 {capacitors out of order fail} -body {
    list [catch {mode_read_noise 0 0 0 0 300 400e-15 300e-15 100e-15 525e-15 0}] \
        [catch {mode_read_noise 0 0 0 0 300 400e-15 650e-15 100e-15 150e-15 150e-15}] \
        [catch {mode_read_noise 0 0 0 0 300 400e-15 650e-15 100e-15 675e-15 x}]
} -result {1 1 1}

# rows of several gain modes

proc slot_table {} {
    # a dual row: signal sampled at 1 us, high gain held before the strobe at 3 us, low gain
    # before the strobe at 5 us, where p2 falls; then a one-slot row whose strobe falls with p2
    dict create time {0 1e-6 2e-6 2.9e-6 3e-6 4e-6 4.9e-6 5e-6 6e-6 7e-6 7.9e-6 8e-6 9e-6} \
        p1e {1.8 0 0 0 0 0 0 1.8 0 0 0 0 0} \
        p2 {0 0 1.8 1.8 1.8 1.8 1.8 0 0 1.8 1.8 0 0} \
        strobe {0 0 0 1.8 0 0 1.8 0 0 0 1.8 0 0} \
        col {0.9 0.9 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.1 1.1 1.1 1.1} \
        out {1.2 1.2 0.9 0.8 0.8 1.0 1.04 1.04 1.2 1.1 1.04 1.04 1.04} \
        vref {1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}
}

tcltest::test slots-1 {a dual row holds two slots in order, a plain row one} -body {
    set found [slot_rows [slot_table] 0.9 0.05e-6]
    lmap row $found {
        lmap out [dict get $row outs] {format %.3f $out}
    }
} -result {{0.800 1.040} 1.040}

tcltest::test slots-2 {no strobe column fails} -body {
    set table [slot_table]
    dict unset table strobe
    slot_rows $table 0.9
} -returnCodes error -match glob -result {*strobe*}

proc slot_row {signal reset outs} {
    dict create signal $signal reset $reset vref 1.2 outs $outs resets [lrepeat [llength $outs] $reset]
}

set mode_gains {high 4.0 low 1.6 dual {4.0 1.6}}

tcltest::test modes-1 {ideal rows of every mode score zero} -body {
    set rows [list [slot_row 0.9 1.0 {0.8 1.04}] [slot_row 0.9 1.0 1.04] [slot_row 0.9 1.0 0.8]]
    lmap errors [mode_errors $rows {half/dual half/low half/high} $mode_gains 0.8] {
        lmap error $errors {near $error 0 1e-9}
    }
} -result {{1 1} 1 1}

tcltest::test modes-2 {a low-gain row read at high gain is 30 % off} -body {
    near [lindex [mode_errors [list [slot_row 0.9 1.0 0.8]] {half/low} $mode_gains 0.8] 0 0] 30.0 1e-9
} -result 1

tcltest::test modes-3 {dual slots in the wrong order are caught in both} -body {
    lmap error [lindex [mode_errors [list [slot_row 0.9 1.0 {1.04 0.8}]] {half/dual} $mode_gains 0.8] 0] {
        near $error 30.0 1e-9
    }
} -result {1 1}

tcltest::test modes-4 {a row with the wrong number of slots scores 100} -body {
    mode_errors [list [slot_row 0.9 1.0 0.8] [slot_row 0.9 1.0 {0.8 1.04}]] {half/dual half/low} $mode_gains 0.8
} -result {{100.0 100.0} 100.0}

tcltest::test modes-5 {a bright row clips the high gain and reads true at low gain} -body {
    set clipped [mode_errors [list [slot_row 0.6 1.0 {0.35 0.56}]] {bright/dual} $mode_gains 0.8]
    set high [mode_errors [list [slot_row 0.6 1.0 {0.5 0.56}]] {bright/dual} $mode_gains 0.8]
    list [lmap error [lindex $clipped 0] {near $error 0 1e-9}] [near [lindex $high 0 0] 12.5 1e-9]
} -result {{1 1} 1}

tcltest::test modes-6 {an unknown mode fails} -body {
    mode_errors [list [slot_row 0.9 1.0 0.8]] {half/medium} $mode_gains 0.8
} -returnCodes error -match glob -result {*unknown gain mode*}

tcltest::test modes-7 {a bright row that steps the column only 0.25 V scores 100} -body {
    mode_errors [list [slot_row 0.75 1.0 {0.35 0.8}]] {bright/dual} $mode_gains 0.8
} -result {{100.0 100.0}}

tcltest::test function-7 {a full-scale row of 0.21 V at its ideal output scores zero} -body {
    near [lindex [function_errors [list [row 0.79 1.0 0.36]] {full} 4 0.8] 0] 0 1e-9
} -result 1

tcltest::test function-8 {a full-scale row that steps the column only 0.19 V scores 100} -body {
    function_errors [list [row 0.81 1.0 0.44]] {full} 4 0.8
} -result 100.0

tcltest::test function-9 {an unknown row kind fails} -body {
    function_errors [list [row 0.85 1.0 0.6]] {lit} 4 0.8
} -returnCodes error -match glob -result {*unknown row kind*}

tcltest::test sun-1 {sun outputs in row order, dark rows after them against the first dark row} -body {
    lassign [sun_rows [list [row 1.0 1.0 1.2] [row 0.1 0.9 0.35] [row 1.0 1.0 1.208] [row 0.05 0.9 0.31] \
        [row 1.0 1.0 1.184]] {dark sun dark sun dark} 0.8] outputs memories
    list $outputs [lmap memory $memories {format %.3f $memory}]
} -result {{0.35 0.31} {1.000 2.000}}

tcltest::test sun-2 {a dark row not after a sun row is not judged} -body {
    lindex [sun_rows [list [row 1.0 1.0 1.2] [row 1.0 1.0 1.3] [row 0.1 0.9 0.35] [row 1.0 1.0 1.2]] \
        {dark dark sun dark} 0.8] 1
} -result 0.0

tcltest::test sun-3 {a run with no sun row fails} -body {
    sun_rows [list [row 1.0 1.0 1.2] [row 1.0 1.0 1.2]] {dark dark} 0.8
} -returnCodes error -match glob -result {no sun row*}

tcltest::test sun-4 {row count must match} -body {
    sun_rows [list [row 1.0 1.0 1.2]] {dark sun} 0.8
} -returnCodes error -match glob -result {*rows found*}

tcltest::test sun-5 {the first row must be dark} -body {
    sun_rows [list [row 0.1 0.9 0.35] [row 1.0 1.0 1.2]] {sun dark} 0.8
} -returnCodes error -match glob -result {the first row must be dark}

tcltest::test function-6 {a dark row with a 15 mV column step scores 100} -body {
    function_errors [list [row 1.0496 1.0346 1.26]] {dark} 4 0.8
} -result 100.0

# offset rows after different rows

tcltest::test spread-1 {spread of the offset rows only, whatever their order} -body {
    set rows [list [dict create out 1.1880] [dict create out 0.4] [dict create out 1.1874] [dict create out 1.1879]]
    list [format %.4f [kind_spread $rows {offset gain offset offset} offset]] \
        [format %.4f [kind_spread [lreverse $rows] {offset offset gain offset} offset]]
} -result {0.0006 0.0006}

tcltest::test spread-2 {one row of the kind fails} -body {
    kind_spread [list [dict create out 1.1] [dict create out 0.4]] {offset gain} offset
} -returnCodes error -result {1 offset rows, two or more needed}

tcltest::test spread-3 {row count must match} -body {
    kind_spread [list [dict create out 1.1]] {offset offset} offset
} -returnCodes error -result {1 rows found, 2 expected}

tcltest::test steps-1 {column steps and outputs in row order, a fall counted positive} -body {
    row_steps [list [dict create signal 0.9 reset 1.0 out 0.8] [dict create signal 1.0 reset 0.95 out 1.3]]
} -result {{0.09999999999999998 -0.050000000000000044} {0.8 1.3}}

tcltest::test figures-1 {figures of a log, other lines ignored} -body {
    set path [write_case figures.log "run note\ngain = 3.97\noffset_uv = -12.5\n"]
    read_figures $path
} -result {gain 3.97 offset_uv -12.5}

tcltest::test figures-2 {a figure printed twice, none at all or a missing file fails} -body {
    list [catch {read_figures [write_case twice.log "gain = 3.97\ngain = 3.98\n"]} message] $message \
        [catch {read_figures [write_case none.log "no figures here\n"]}] \
        [catch {read_figures [file join [tcltest::temporaryDirectory] cases absent.log]}]
} -match glob -result {1 {* prints gain twice} 1 1}
