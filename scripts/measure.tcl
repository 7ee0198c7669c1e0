package require Tcl 8.6
package provide plucol::measure 1.0

namespace eval ::plucol::measure {
    namespace export read_table column crossings value_at settle_time line_fit \
        inl_pct rows gain_offset function_errors kind_spread quadrature startup_time \
        sampled_power read_noise slot_rows mode_errors mode_read_noise
}

# ngspice wrdata with wr_singlescale and wr_vecnames: one header line, then rows
proc ::plucol::measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ni {time frequency}} {
        error "waveform file $path has no header line"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "line $number of $path has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names field $line {
            if {![string is double -strict $field]} {
                error "line $number of $path has a field that is not a number: $field"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

proc ::plucol::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name"
    }
    return [dict get $table $name]
}

# times where v crosses level, rising or falling, linearly interpolated
proc ::plucol::measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_t + double($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

proc ::plucol::measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $at} {
            if {$t == $previous_t} {
                return $v
            }
            return [expr {$previous_v + double($v - $previous_v) * ($at - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
}

# time from start until v stays within band of its value at stop; the last
# tenth of the window must lie inside the band, so a drifting signal fails
proc ::plucol::measure::settle_time {times values start stop band} {
    set final [value_at $times $values $stop]
    set last_outside $start
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        if {abs($v - $final) > $band} {
            set last_outside $t
        }
    }
    if {$stop - $last_outside < 0.1 * ($stop - $start)} {
        error "the signal has not settled by $stop"
    }
    return [expr {$last_outside - $start}]
}

proc ::plucol::measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "a line fit needs three or more equal-length points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line fit needs two or more distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# largest deviation from the best-fit line, in percent of full scale
proc ::plucol::measure::inl_pct {xs ys full_scale} {
    lassign [line_fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# one row from each fall of p1e (signal sampled) to the next fall of p2 (row end);
# the held values are read just ahead of the p2 edge
proc ::plucol::measure::rows {table threshold {lead 50e-9}} {
    set times [column $table time]
    set sample_edges [crossings $times [column $table p1e] $threshold fall]
    set end_edges [crossings $times [column $table p2] $threshold fall]
    set col [column $table col]
    set out [column $table out]
    set vref [column $table vref]
    set found {}
    foreach sampled $sample_edges {
        set ends {}
        foreach edge $end_edges {
            if {$edge > $sampled} {
                lappend ends $edge
            }
        }
        if {[llength $ends] == 0} {
            break
        }
        set held [expr {[lindex $ends 0] - $lead}]
        lappend found [dict create \
            sampled $sampled held $held \
            signal [value_at $times $col $sampled] \
            reset [value_at $times $col $held] \
            out [value_at $times $out $held] \
            vref [value_at $times $vref $held]]
    }
    return $found
}

# column steps (reset less signal) and held outputs of rows, in row order
proc ::plucol::measure::row_steps {rows} {
    set steps {}
    set outputs {}
    foreach row $rows {
        lappend steps [expr {[dict get $row reset] - [dict get $row signal]}]
        lappend outputs [dict get $row out]
    }
    return [list $steps $outputs]
}

# half the highest level of a logic signal, which must reach 1 V
proc ::plucol::measure::half_peak {table name} {
    set top [tcl::mathfunc::max {*}[column $table $name]]
    if {$top < 1.0} {
        error "$name never rises"
    }
    return [expr {$top / 2}]
}

# "name = number" figures of a bench log or parameter file, each name once, at least one
proc ::plucol::measure::read_figures {path} {
    if {![file readable $path]} {
        error "no bench log or figure file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {[dict exists $found $name]} {
            error "$path prints $name twice"
        }
        if {![string is double -strict $value]} {
            error "$name in $path is not a number: $value"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        error "$path holds no figures"
    }
    return $found
}

# tester arithmetic: first held output v0 from the offset row, v1 from the gain row
proc ::plucol::measure::gain_offset {v0 v1 vtlo vthi vref nominal} {
    set span [expr {$vthi - $vtlo}]
    if {$span == 0} {
        error "the two test levels are equal"
    }
    set gain [expr {($v0 - $v1) / $span}]
    if {$gain == 0} {
        error "the channel shows no gain"
    }
    set offset [expr {($vref - $v0) / $gain}]
    set error_pct [expr {100.0 * abs($gain - $nominal) / $nominal}]
    return [dict create gain $gain offset $offset gain_error_pct $error_pct]
}

# whether a row's column step (reset less signal) fits its kind
proc ::plucol::measure::plausible_step {kind step} {
    switch -- $kind {
        dark {return [expr {abs($step) < 0.01}]}
        half {return [expr {$step > 0.05 && $step < 0.17}]}
        full {return [expr {$step >= 0.2 && $step < 0.25}]}
        bright {return [expr {$step >= 0.3 && $step < 0.55}]}
        offset {return [expr {abs($step) < 0.01}]}
        gain {return [expr {abs($step - 0.2) < 0.02}]}
        default {error "unknown row kind $kind"}
    }
}

# held output against the ideal vref - gain * (reset - signal), in percent of full scale;
# a row whose column step does not fit its kind scores 100, and a full-scale row must
# step the column by at least the 0.2 V that fills the output span
proc ::plucol::measure::function_errors {rows kinds gain full_scale} {
    if {[llength $rows] != [llength $kinds]} {
        error "[llength $rows] rows found, [llength $kinds] expected"
    }
    set errors {}
    foreach row $rows kind $kinds {
        set step [expr {[dict get $row reset] - [dict get $row signal]}]
        set ideal [expr {[dict get $row vref] - $gain * $step}]
        set error_pct [expr {100.0 * abs([dict get $row out] - $ideal) / $full_scale}]
        if {![plausible_step $kind $step]} {
            set error_pct 100.0
        }
        lappend errors $error_pct
    }
    return $errors
}

# one row from each fall of p1e (signal sampled) to the next fall of p2 (row end), with the
# held output of each row slot read just ahead of each fall of strobe up to the row end
proc ::plucol::measure::slot_rows {table threshold {lead 50e-9} {late 20e-9}} {
    set times [column $table time]
    set strobes [crossings $times [column $table strobe] $threshold fall]
    set col [column $table col]
    set out [column $table out]
    set found {}
    foreach row [rows $table $threshold $lead] {
        set sampled [dict get $row sampled]
        set end [expr {[dict get $row held] + $lead + $late}]
        set outs {}
        set resets {}
        foreach edge $strobes {
            if {$edge > $sampled && $edge <= $end} {
                set held [expr {$edge - $lead}]
                lappend outs [value_at $times $out $held]
                lappend resets [value_at $times $col $held]
            }
        }
        dict set row outs $outs
        dict set row resets $resets
        lappend found $row
    }
    return $found
}

# held outputs of rows in several gain modes, each against vref - gain * (reset - signal) in
# percent of full scale. kinds are KIND/MODE, and gains maps each mode to the gains of its row
# slots in order (dual: high then low). A row with the wrong number of slots scores 100, as
# does a column step that does not fit its kind. Where gain times the step of a bright row
# passes full scale the output must clip, and scores how far it stays above the bottom of the span.
proc ::plucol::measure::mode_errors {rows kinds gains full_scale} {
    if {[llength $rows] != [llength $kinds]} {
        error "[llength $rows] rows found, [llength $kinds] expected"
    }
    set errors {}
    foreach row $rows descriptor $kinds {
        lassign [split $descriptor /] kind mode
        if {![dict exists $gains $mode]} {
            error "unknown gain mode in $descriptor"
        }
        set slot_gains [dict get $gains $mode]
        set outs [dict get $row outs]
        set resets [dict get $row resets]
        if {[llength $outs] != [llength $slot_gains]} {
            lappend errors [lrepeat [llength $slot_gains] 100.0]
            continue
        }
        set vref [dict get $row vref]
        set row_errors {}
        foreach out $outs reset $resets gain $slot_gains {
            set step [expr {$reset - [dict get $row signal]}]
            if {![plausible_step $kind $step]} {
                lappend row_errors 100.0
            } elseif {$kind eq "bright" && $gain * $step > $full_scale} {
                lappend row_errors [expr {100.0 * max(0.0, $out - ($vref - $full_scale)) / $full_scale}]
            } else {
                lappend row_errors [expr {100.0 * abs($out - ($vref - $gain * $step)) / $full_scale}]
            }
        }
        lappend errors $row_errors
    }
    return $errors
}

# held outputs of the sun rows, and how far each dark row after a sun row reads from the
# first dark row, in percent of full scale
proc ::plucol::measure::sun_rows {rows kinds full_scale} {
    if {[llength $rows] != [llength $kinds]} {
        error "[llength $rows] rows found, [llength $kinds] expected"
    }
    if {[lindex $kinds 0] ne "dark"} {
        error "the first row must be dark"
    }
    set reference [dict get [lindex $rows 0] out]
    set outputs {}
    set memories {}
    set previous {}
    foreach row $rows kind $kinds {
        switch -- $kind {
            sun {lappend outputs [dict get $row out]}
            dark {
                if {$previous eq "sun"} {
                    lappend memories [expr {100.0 * abs([dict get $row out] - $reference) / $full_scale}]
                }
            }
            default {error "unknown row kind $kind"}
        }
        set previous $kind
    }
    if {[llength $outputs] == 0 || [llength $memories] == 0} {
        error "no sun row followed by a dark row"
    }
    return [list $outputs $memories]
}

# largest difference between the held outputs of the rows of one kind
proc ::plucol::measure::kind_spread {rows kinds kind} {
    if {[llength $rows] != [llength $kinds]} {
        error "[llength $rows] rows found, [llength $kinds] expected"
    }
    set outputs {}
    foreach row $rows each $kinds {
        if {$each eq $kind} {
            lappend outputs [dict get $row out]
        }
    }
    if {[llength $outputs] < 2} {
        error "[llength $outputs] $kind rows, two or more needed"
    }
    return [expr {[tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs]}]
}

proc ::plucol::measure::quadrature {parts} {
    if {[llength $parts] == 0} {
        error "no noise parts"
    }
    set sum 0.0
    foreach part $parts {
        if {![string is double -strict $part] || $part < 0} {
            error "noise part $part is not a positive number"
        }
        set sum [expr {$sum + $part * $part}]
    }
    return [expr {sqrt($sum)}]
}

# largest minus smallest sample of a waveform within a window
proc ::plucol::measure::excursion {times values start stop} {
    if {$stop <= $start} {
        error "the window must end after it starts"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    set inside [list [value_at $times $values $start] [value_at $times $values $stop]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend inside $v
        }
    }
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}

# slowest of several signals to settle within a fraction of their own final values
proc ::plucol::measure::startup_time {table names start stop fraction} {
    if {[llength $names] == 0} {
        error "no signals to time"
    }
    set times [column $table time]
    set slowest 0.0
    foreach name $names {
        set values [column $table $name]
        set band [expr {$fraction * abs([value_at $times $values $stop])}]
        set time [settle_time $times $values $start $stop $band]
        if {$time > $slowest} {
            set slowest $time
        }
    }
    return $slowest
}

# noise power of a density spectrum (V/rtHz on a rising frequency grid) as seen through
# weight * sin^2(pi f period): weight 4 for one stationary source sampled twice, weight 2
# for each of two phases whose slow parts cancel; above 20/period sin^2 is taken at its mean
proc ::plucol::measure::sampled_power {frequencies densities period weight} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a noise spectrum needs two or more equal-length points"
    }
    if {$period <= 0} {
        error "the sampling period must be positive"
    }
    set previous_f -1.0
    foreach f $frequencies density $densities {
        if {$f <= $previous_f || $f <= 0} {
            error "noise frequencies must rise from above zero"
        }
        if {$density < 0} {
            error "a noise density cannot be negative"
        }
        set previous_f $f
    }

    set split [expr {20.0 / $period}]
    set step [expr {1.0 / (40.0 * $period)}]
    set pi [expr {acos(-1)}]
    set power 0.0
    set last [expr {[llength $frequencies] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies [expr {$i + 1}]]
        set s0 [expr {[lindex $densities $i] ** 2}]
        set s1 [expr {[lindex $densities [expr {$i + 1}]] ** 2}]
        if {$f0 >= $split} {
            set power [expr {$power + 0.5 * $weight * 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
            continue
        }

        # fine steps, density interpolated in log-log between grid points
        set pieces [expr {max(1, int(ceil(($f1 - $f0) / $step)))}]
        set width [expr {($f1 - $f0) / $pieces}]
        for {set k 0} {$k < $pieces} {incr k} {
            set f [expr {$f0 + ($k + 0.5) * $width}]
            if {$s0 > 0 && $s1 > 0} {
                set s [expr {exp(log($s0) + (log($s1) - log($s0)) * log($f / $f0) / log($f1 / $f0))}]
            } else {
                set s [expr {$s0 + ($s1 - $s0) * ($f - $f0) / ($f1 - $f0)}]
            }
            set power [expr {$power + $weight * $s * sin($pi * $f * $period) ** 2 * $width}]
        }
    }
    return $power
}

# noise power (V^2) of a density spectrum (V/rtHz on a rising frequency grid) over its whole
# band, trapezoids in power; serves a node that is sampled once, such as a held photodiode
proc ::plucol::measure::band_power {frequencies densities} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "a noise spectrum needs two or more equal-length points"
    }
    set power 0.0
    set previous_f {}
    set previous_s {}
    foreach f $frequencies density $densities {
        if {![string is double -strict $f] || ![string is double -strict $density]} {
            error "noise point $f $density is not a pair of numbers"
        }
        if {$density < 0} {
            error "a noise density cannot be negative"
        }
        set s [expr {$density ** 2}]
        if {$previous_f ne ""} {
            if {$f <= $previous_f} {
                error "noise frequencies must rise"
            }
            set power [expr {$power + 0.5 * ($s + $previous_s) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_s $s
    }
    return $power
}

# rms kT/C noise (V) of a capacitance at a temperature in kelvin
proc ::plucol::measure::ktc_rms {kelvin capacitance} {
    foreach value [list $kelvin $capacitance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "kT/C input $value is not a positive number"
        }
    }
    return [expr {sqrt(1.380649e-23 * $kelvin / $capacitance)}]
}

# read noise at the column input from sampled noise powers (V^2): S1's own rms noise is
# taken out of the reset phase and replaced by the kT/C of cin and cf
proc ::plucol::measure::read_noise {reset_power s1_rms column_power amplify_power kelvin cin cf csum} {
    mode_read_noise $reset_power $s1_rms $column_power $amplify_power $kelvin $cin \
        [expr {$cin + $cf}] $cf $csum 0
}

# the same in any gain mode: stored is every capacitance on sum whose far plate sits at a
# fixed level when S1 opens (cin and the feedback plates at vref), feedback the capacitance
# from sum to out in the amplify phase. floating is a feedback plate that leaves vref with
# the other plates and stays open while the output is sampled, so the kT/C frozen on it
# returns through the rest of sum as kT times their series capacitance (0 for none).
proc ::plucol::measure::mode_read_noise {reset_power s1_rms column_power amplify_power kelvin cin stored feedback csum floating} {
    foreach value [list $reset_power $s1_rms $column_power $amplify_power $kelvin $cin $stored $feedback $csum $floating] {
        if {![string is double -strict $value] || $value < 0} {
            error "noise input $value is not a positive number"
        }
    }
    if {$cin <= 0 || $stored < $cin || $csum <= $floating} {
        error "capacitors out of order: cin $cin, stored $stored, csum $csum, floating $floating"
    }
    set frozen [expr {$reset_power - $s1_rms ** 2}]
    if {$frozen < 0} {
        error "S1 alone is noisier than the whole reset phase"
    }
    set parts [dict create \
        ktc [expr {[ktc_rms $kelvin $stored] * $stored / $cin}] \
        reset [expr {sqrt($frozen) * $csum / $cin}] \
        column [expr {sqrt($column_power)}] \
        amplify [expr {sqrt($amplify_power) * $feedback / $cin}]]
    if {$floating > 0} {
        set rest [expr {$csum - $floating}]
        dict set parts plate [expr {[ktc_rms $kelvin [expr {$floating * $rest / ($floating + $rest)}]] \
            * $floating * $rest / ($floating + $rest) / $cin}]
    } else {
        dict set parts plate 0.0
    }
    dict set parts total [quadrature [dict values $parts]]
    return $parts
}

# sense node from small-signal runs at photodiode levels falling from the reset level: C fitted
# as C0 + slope * depth, and the follower gain averaged (trapezoids) over depths up to reach
proc ::plucol::measure::sense_node {levels capacitances gains reach} {
    set count [llength $levels]
    if {$count < 3 || [llength $capacitances] != $count || [llength $gains] != $count} {
        error "a sense-node fit needs three or more levels, each with a capacitance and a gain"
    }
    set top [lindex $levels 0]
    set depths {}
    foreach level $levels capacitance $capacitances gain $gains {
        foreach value [list $level $capacitance $gain] {
            if {![string is double -strict $value]} {
                error "not a number: $value"
            }
        }
        if {$capacitance <= 0} {
            error "a capacitance of $capacitance F"
        }
        set depth [expr {$top - $level}]
        if {[llength $depths] && $depth <= [lindex $depths end]} {
            error "the photodiode levels must fall from the reset level"
        }
        lappend depths $depth
    }
    lassign [line_fit $depths $capacitances] slope intercept

    set area 0.0
    set span 0.0
    for {set k 1} {$k < $count && [lindex $depths $k] <= $reach * (1 + 1e-9)} {incr k} {
        set width [expr {[lindex $depths $k] - [lindex $depths $k-1]}]
        set area [expr {$area + 0.5 * $width * ([lindex $gains $k] + [lindex $gains $k-1])}]
        set span [expr {$span + $width}]
    }
    if {$span <= 0} {
        error "no level within $reach V of the reset level"
    }
    return [dict create c0 $intercept slope $slope follower [expr {$area / $span}]]
}

# sample standard deviation
proc ::plucol::measure::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two or more values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# standard error of the slope of line_fit
proc ::plucol::measure::slope_error {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set count [llength $xs]
    if {$count < 3} {
        error "a slope error needs three or more points"
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set residuals 0.0
    set spread 0.0
    foreach x $xs y $ys {
        set residuals [expr {$residuals + ($y - $slope * $x - $intercept) ** 2}]
        set spread [expr {$spread + ($x - $mean) ** 2}]
    }
    return [expr {sqrt($residuals / ($count - 2) / $spread)}]
}

# value in F of one MIM instance line, its multipliers included
proc ::plucol::measure::mim_value {words mim_values} {
    set count 1.0
    foreach word [lrange $words 4 end] {
        if {[regexp {^(w|l|mf|m)=(.+)$} $word -> key text]} {
            set number [::plucol::netlist::spice_value $text]
            switch -- $key {
                w {set width $number}
                l {set length $number}
                default {set count [expr {$count * $number}]}
            }
        }
    }
    if {![info exists width] || ![info exists length]} {
        error "MIM capacitor with no W or L: $words"
    }
    set size [format "%g %g" $width $length]
    if {![dict exists $mim_values $size]} {
        error "no value for a MIM capacitor of W L $size"
    }
    return [expr {$count * [dict get $mim_values $size]}]
}

# the two nodes and the value in F of a capacitor line, or nothing for any other line; with a
# node given, a MIM that does not touch it is passed over before its size is looked up
proc ::plucol::measure::capacitor_terms {words mim_values {node ""}} {
    set name [lindex $words 0]
    if {[string match c* $name]} {
        if {[llength $words] < 4} {
            error "capacitor line with no value: $words"
        }
        lassign $words name first second text
        regexp {^c=(.*)$} $text -> text
        return [list $first $second [::plucol::netlist::spice_value $text]]
    }
    if {[string match x* $name] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        lassign $words name first second
        if {$node ne "" && $node ni [list $first $second]} {
            return {}
        }
        return [list $first $second [mim_value $words $mim_values]]
    }
    return {}
}

# capacitors on the summing node of the stage and the OTA, in F: Cin to col, Cf to the
# plate and to out (the plate joins out while the output is held), Cf2 to plate2, and the rest
# as Csum. mim_values maps "W L" of each MIM size to its value at the corner
proc ::plucol::measure::summing_capacitors {stage ota mim_values} {
    set totals [dict create cin 0.0 cf 0.0 cf2 0.0 csum 0.0]
    foreach {elements sum feedback} [list $stage sum {plate out} $ota inn {out}] {
        foreach words $elements {
            set terms [capacitor_terms $words $mim_values]
            if {$terms eq {}} {
                continue
            }
            lassign $terms first second value
            if {$first eq $sum && $second ne $sum} {
                set other $second
            } elseif {$second eq $sum && $first ne $sum} {
                set other $first
            } else {
                continue
            }
            if {$sum eq "sum" && $other eq "col"} {
                dict set totals cin [expr {[dict get $totals cin] + $value}]
            } elseif {$sum eq "sum" && $other eq "plate2"} {
                dict set totals cf2 [expr {[dict get $totals cf2] + $value}]
            } elseif {$other in $feedback} {
                dict set totals cf [expr {[dict get $totals cf] + $value}]
            } else {
                dict set totals csum [expr {[dict get $totals csum] + $value}]
            }
        }
    }
    foreach {name text} {cin "input capacitor" cf "feedback capacitor" cf2 "Cf2"} {
        if {[dict get $totals $name] <= 0} {
            error "no $text on the summing node"
        }
    }
    return $totals
}

# the two test levels that a testlevel run held at its end, vtlo then vthi
proc ::plucol::measure::test_levels {table} {
    set levels {}
    foreach name {vtlo vthi} {
        set value [lindex [column $table $name] end]
        if {![string is double -strict $value]} {
            error "the run's last $name is not a number: $value"
        }
        lappend levels $value
    }
    if {[lindex $levels 1] <= [lindex $levels 0]} {
        error "vthi [lindex $levels 1] V is not above vtlo [lindex $levels 0] V"
    }
    return $levels
}

# capacitance in F from an open feedback plate of the stage to out (Cf's plate included, which
# sits on out while the output is held), to col, and to every other net, its capacitor to sum
# left out. mim_values maps "W L" of each MIM size to its value at the corner
proc ::plucol::measure::plate_strays {stage plate mim_values} {
    set totals [dict create out 0.0 col 0.0 rest 0.0]
    set found 0
    foreach words $stage {
        set terms [capacitor_terms $words $mim_values $plate]
        if {$terms eq {}} {
            continue
        }
        lassign $terms first second value
        if {$first eq $plate && $second ne $plate} {
            set other $second
        } elseif {$second eq $plate && $first ne $plate} {
            set other $first
        } else {
            continue
        }
        set found 1
        if {$other eq "sum"} {
            continue
        } elseif {$other in {out plate}} {
            dict set totals out [expr {[dict get $totals out] + $value}]
        } elseif {$other eq "col"} {
            dict set totals col [expr {[dict get $totals col] + $value}]
        } else {
            dict set totals rest [expr {[dict get $totals rest] + $value}]
        }
    }
    if {!$found} {
        error "no capacitor on $plate"
    }
    return $totals
}

# electrons at which a mean output that falls with light first reaches a level
proc ::plucol::measure::light_at {electrons means level} {
    if {[llength $electrons] < 2 || [llength $means] != [llength $electrons]} {
        error "a light level needs two or more points, each with a mean"
    }
    foreach value [list {*}$electrons {*}$means $level] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    foreach previous [lrange $electrons 0 end-1] next [lrange $electrons 1 end] {
        if {$next <= $previous} {
            error "the light levels must rise"
        }
    }
    set found [crossings $electrons $means $level fall]
    if {[llength $found] == 0} {
        error "the mean output never falls to $level V"
    }
    return [lindex $found 0]
}

# one gain of a photon transfer curve, levels in rising light from dark: electrons collected,
# mean held output and its variance over some frames. The conversion gain at the output (V/e)
# is the slope of variance against signal over the levels whose mean stays above bottom, the
# bottom of the output span, and full well is the light at which the mean reaches bottom. The
# slope's error follows from each variance's own sampling error, 2 v^2 / (frames - 1), because
# the bright levels scatter far more than the dark ones.
proc ::plucol::measure::transfer_curve {electrons means variances bottom frames} {
    if {![string is integer -strict $frames] || $frames < 2} {
        error "a transfer curve needs two or more frames a level"
    }
    set count [llength $electrons]
    if {[llength $means] != $count || [llength $variances] != $count} {
        error "each light level needs a mean and a variance"
    }
    foreach value $variances {
        if {![string is double -strict $value] || $value < 0} {
            error "a variance of $value"
        }
    }
    set full_well [light_at $electrons $means $bottom]
    if {[lindex $electrons 0] != 0} {
        error "the first level must be dark"
    }

    set signals {}
    set spread {}
    set inside {}
    foreach count $electrons mean $means variance $variances {
        if {$mean >= $bottom} {
            lappend signals [expr {[lindex $means 0] - $mean}]
            lappend spread $variance
            lappend inside $count
        }
    }
    if {[llength $signals] < 3} {
        error "[llength $signals] levels inside the output span, three or more needed"
    }
    lassign [line_fit $signals $spread] slope intercept
    if {$slope <= 0} {
        error "the variance does not rise with the signal"
    }
    set center [expr {[tcl::mathop::+ {*}$signals] / [llength $signals]}]
    set moment 0.0
    set scatter 0.0
    foreach signal $signals variance $spread {
        set moment [expr {$moment + ($signal - $center) ** 2}]
        set scatter [expr {$scatter + ($signal - $center) ** 2 * 2.0 * $variance ** 2 / ($frames - 1)}]
    }
    set noise [expr {sqrt([lindex $variances 0])}]
    set noise_e [expr {$noise / $slope}]
    if {$noise_e <= 0} {
        error "the dark level shows no noise"
    }
    return [dict create cg $slope cg_error [expr {sqrt($scatter) / $moment}] levels [llength $signals] inside $inside \
        noise_v $noise noise_e $noise_e full_well_e $full_well \
        dr_db [expr {20.0 * log10($full_well / $noise_e)}]]
}

# slope (V/e) of the photodiode's shot-noise variance against its depth below the reset level,
# least squares over levels of collected electrons, for a sense node of c0 + slope * depth
proc ::plucol::measure::shot_slope {electrons c0 slope} {
    if {![string is double -strict $c0] || $c0 <= 0 || ![string is double -strict $slope] || $slope < 0} {
        error "a sense node of $c0 F and $slope F/V"
    }
    set depths {}
    set variances {}
    foreach count $electrons {
        if {![string is double -strict $count] || $count < 0} {
            error "a level of $count electrons"
        }
        set charge [expr {1.602176634e-19 * $count}]
        set depth [expr {2.0 * $charge / ($c0 + sqrt($c0 ** 2 + 2.0 * $slope * $charge))}]
        lappend depths $depth
        lappend variances [expr {1.602176634e-19 * $charge / ($c0 + $slope * $depth) ** 2}]
    }
    return [lindex [line_fit $depths $variances] 0]
}

# each column's input offset as the tester reads it, from a column run: a line "drawn - OFFSETS",
# then a line "ROW GAIN OUTPUTS" a reading, each dual test row read at high and then at low
# gain, offset and gain rows alternating from an offset row. Returns the drawn offsets and,
# for each gain, the mean and the variance of every column's offset over the frames
proc ::plucol::measure::column_offsets {path frames vtlo vthi vref nominals} {
    if {![string is integer -strict $frames] || $frames < 2} {
        error "a column record needs two or more frames"
    }
    if {![file readable $path]} {
        error "no column run $path"
    }
    set handle [open $path r]
    set failed [catch {
        set drawn [lassign [gets $handle] first second]
        if {$first ne "drawn" || $second ne "-" || [llength $drawn] < 2} {
            error "$path does not begin with the drawn offsets of two or more columns"
        }
        set count [llength $drawn]
        foreach gain {high low} {
            set sums($gain) [lrepeat $count 0.0]
            set squares($gain) [lrepeat $count 0.0]
        }
        for {set frame 0} {$frame < $frames} {incr frame} {
            foreach row [list [expr {2 * $frame}] [expr {2 * $frame + 1}]] {
                foreach gain {high low} {
                    if {[gets $handle line] < 0} {
                        error "$path ends at frame $frame"
                    }
                    set outputs [lassign $line index name]
                    if {$index ne $row || $name ne $gain || [llength $outputs] != $count} {
                        error "$path holds \"[string range $line 0 40]\" where row $row at $gain gain was due"
                    }
                    set held($row,$gain) $outputs
                }
            }
            foreach gain {high low} {
                set k 0
                foreach v0 $held([expr {2 * $frame}],$gain) v1 $held([expr {2 * $frame + 1}],$gain) {
                    set offset [dict get [gain_offset $v0 $v1 $vtlo $vthi $vref [dict get $nominals $gain]] offset]
                    lset sums($gain) $k [expr {[lindex $sums($gain) $k] + $offset}]
                    lset squares($gain) $k [expr {[lindex $squares($gain) $k] + $offset * $offset}]
                    incr k
                }
            }
        }
        while {[gets $handle line] >= 0} {
            if {[string trim $line] ne ""} {
                error "$path holds more than $frames frames"
            }
        }
    } message options]
    close $handle
    if {$failed} {
        return -options $options $message
    }

    set result [dict create drawn $drawn]
    foreach gain {high low} {
        set means {}
        set variances {}
        foreach sum $sums($gain) square $squares($gain) {
            set mean [expr {$sum / $frames}]
            lappend means $mean
            lappend variances [expr {max(0.0, ($square - $frames * $mean * $mean) / ($frames - 1))}]
        }
        dict set result $gain [dict create means $means variances $variances]
    }
    return $result
}

# fixed pattern from column means over some frames and each column's variance: the spread of
# the means less the temporal part, temporal^2 / frames, and the uncertainty of the spread^2
proc ::plucol::measure::fixed_pattern {means variances frames} {
    set count [llength $means]
    if {$count < 3 || [llength $variances] != $count} {
        error "a fixed pattern needs three or more columns, each with a variance"
    }
    if {![string is integer -strict $frames] || $frames < 2} {
        error "a fixed pattern needs two or more frames"
    }
    set sum 0.0
    foreach variance $variances {
        if {![string is double -strict $variance] || $variance < 0} {
            error "a variance of $variance"
        }
        set sum [expr {$sum + $variance}]
    }
    set temporal [expr {sqrt($sum / $count)}]
    set spread [sigma $means]
    set squared [expr {$spread ** 2 - $temporal ** 2 / $frames}]
    return [dict create spread $spread temporal $temporal fpn_squared $squared \
        fpn [expr {sqrt(max($squared, 0.0))}] uncertainty [expr {$spread ** 2 * sqrt(2.0 / ($count - 1))}]]
}

# MIM sizes, as "W L", of the capacitors in some subcircuits
proc ::plucol::measure::mim_sizes {args} {
    set sizes {}
    foreach elements $args {
        foreach words $elements {
            if {![string match x* [lindex $words 0]] || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
                continue
            }
            set width {}
            set length {}
            foreach word [lrange $words 4 end] {
                regexp {^w=(.+)$} $word -> width
                regexp {^l=(.+)$} $word -> length
            }
            if {$width eq {} || $length eq {}} {
                error "MIM capacitor with no W or L: $words"
            }
            set size [format "%g %g" [::plucol::netlist::spice_value $width] [::plucol::netlist::spice_value $length]]
            if {$size ni $sizes} {
                lappend sizes $size
            }
        }
    }
    return $sizes
}

namespace eval ::plucol::measure {
    namespace export sense_node sigma slope_error summing_capacitors mim_sizes sun_rows \
        row_steps half_peak read_figures band_power excursion ktc_rms test_levels plate_strays \
        light_at transfer_curve column_offsets fixed_pattern shot_slope
}
