#!/usr/bin/env tclsh
# datasheet plot data from bench waveforms and logs, model records and the sequencer dump;
# any failure exits non-zero
source [file join [file dirname [info script]] measure.tcl]
namespace import ::plucol::measure::*

set full_scale 0.8

proc usage {} {
    puts stderr "usage: plot_data.tcl linearity WAVEFORM OUT | settling WAVEFORM OUT\
        | noise OUT CORNER LOG ... | totals OUT CORNER LOG ... | timing DUMP OUT FIRST COUNT | histogram DATA OUT BINS"
    exit 2
}

proc write_lines {path header lines} {
    set handle [open $path w]
    puts $handle $header
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}


# held output against the column step, the best-fit line and the deviation from it
proc linearity {waveform out} {
    global full_scale
    set table [read_table $waveform]
    set found [rows $table [half_peak $table p2]]
    if {[llength $found] < 5} {
        error "[llength $found] rows found, five or more needed"
    }
    lassign [row_steps $found] steps outputs
    lassign [line_fit $steps $outputs] slope intercept

    set lines {}
    foreach step $steps output $outputs {
        set fit [expr {$slope * $step + $intercept}]
        lappend lines [format "%.6f %.6f %.6f %.6f" $step $output $fit \
            [expr {100.0 * ($output - $fit) / $full_scale}]]
    }
    write_lines $out "# step_v out_v fit_v deviation_pct_fs" $lines
}

# out in the gain row from the rise of p2 to the held sample, and its distance from the
# held value
proc settling {waveform out} {
    set table [read_table $waveform]
    set times [column $table time]
    set values [column $table out]
    set threshold [half_peak $table p2]
    set found [rows $table $threshold]
    if {[llength $found] < 2} {
        error "[llength $found] test rows found, two needed"
    }
    set gain_row [lindex $found 1]
    set start ""
    foreach edge [crossings $times [column $table p2] $threshold rise] {
        if {$edge > [dict get $gain_row sampled]} {
            set start $edge
            break
        }
    }
    if {$start eq ""} {
        error "p2 never rises in the gain row"
    }
    set stop [dict get $gain_row held]
    set edges [crossings $times [column $table thi] [half_peak $table thi] rise]
    if {[llength $edges] == 0 || [lindex $edges 0] < $start || [lindex $edges 0] > $stop} {
        error "thi does not rise inside the gain row"
    }
    set final [value_at $times $values $stop]

    set lines {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend lines [format "%.3f %.6f %.5f" [expr {1e9 * ($t - $start)}] $v \
                [expr {1e3 * ($v - $final)}]]
        }
    }
    set header [format "# time_ns out_v error_mv, held %.6f V, thi rises at %.1f ns" \
        $final [expr {1e9 * ([lindex $edges 0] - $start)}]]
    write_lines $out $header $lines
}

# one line a figure, its quoted label and then its value at each corner in turn; values maps
# each corner to its figures in the order of names
proc corner_lines {names corners values} {
    set lines {}
    set index 0
    foreach {name label} $names {
        set line "\"$label\""
        foreach corner $corners {
            append line " " [lindex [dict get $values $corner] $index]
        }
        lappend lines $line
        incr index
    }
    return $lines
}

# read-noise parts in uV rms, one column a corner; the parts must add up to the total
proc noise {out pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "noise needs CORNER LOG pairs"
    }
    set parts {
        noise_ktc_uv "kT/C of Cin, Cf"
        noise_reset_uv "reset phase"
        noise_column_uv "column line"
        noise_amplify_uv "amplify phase"
        read_noise_uv "total"
    }
    set corners {}
    foreach {corner path} $pairs {
        lappend corners $corner
        set figures [read_figures $path]
        set values {}
        foreach {name label} $parts {
            if {![dict exists $figures $name]} {
                error "$path has no $name"
            }
            lappend values [dict get $figures $name]
        }
        set total [lindex $values end]
        set sum [quadrature [lrange $values 0 end-1]]
        if {abs($sum - $total) > 0.01 * $total} {
            error "the parts in $path add up to $sum uV, not the total $total uV"
        }
        set value($corner) $values
    }

    write_lines $out "# part $corners" [corner_lines $parts $corners [array get value]]
}

# sequencer dump, one line a clock cycle: rows start where p1e rises, and rows FIRST to
# FIRST + COUNT - 1 (from 0) are kept, with the cycle counted from the first of them
# read noise totals of each gain mode at each corner
proc totals {out pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "totals needs CORNER LOG pairs"
    }
    set modes {
        read_noise_uv "high gain"
        read_noise_low_uv "low gain"
        read_noise_dual_uv "dual, high gain"
    }
    set corners {}
    foreach {corner path} $pairs {
        lappend corners $corner
        set figures [read_figures $path]
        foreach {name label} $modes {
            if {![dict exists $figures $name]} {
                error "$path has no $name"
            }
            lappend value($corner) [dict get $figures $name]
        }
    }

    write_lines $out "# mode $corners" [corner_lines $modes $corners [array get value]]
}

proc timing {dump out first count} {
    if {![file readable $dump]} {
        error "no sequencer dump $dump"
    }
    set handle [open $dump r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names {cycle sel load rst_b p1e p1 p2 p1l p2l tlo thi strobe}
    if {[lindex $lines 0] ne $names} {
        error "$dump does not start with the line: $names"
    }

    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "line $number of $dump has [llength $line] fields, expected [llength $names]"
        }
        foreach field [lrange $line 1 end] {
            if {$field ni {0 1}} {
                error "line $number of $dump has a level that is not 0 or 1: $field"
            }
        }
        lappend samples $line
    }

    set starts {}
    set previous 0
    set index 0
    foreach sample $samples {
        set p1e [lindex $sample 4]
        if {$p1e && !$previous} {
            lappend starts $index
        }
        set previous $p1e
        incr index
    }
    set last [expr {$first + $count}]
    if {$count < 1 || $first < 0 || [llength $starts] <= $last} {
        error "[llength $starts] row starts found, rows $first to [expr {$last - 1}] and the start after them needed"
    }

    set begin [lindex $starts $first]
    set end [lindex $starts $last]
    set origin [lindex $samples $begin 0]
    set kept {}
    foreach sample [lrange $samples $begin [expr {$end - 1}]] {
        lappend kept [lreplace $sample 0 0 [expr {[lindex $sample 0] - $origin}]]
    }

    # the last line closes the last cycle with its own levels, for a step plot
    lappend kept [lreplace [lindex $kept end] 0 0 [expr {[lindex $samples $end 0] - $origin}]]
    write_lines $out "# $names" $kept
}

# counts in BINS equal bins from the least to the greatest value of a one-column file
proc histogram {data out bins} {
    if {![string is integer -strict $bins] || $bins < 2} {
        error "the bin count must be an integer of two or more"
    }
    if {![file readable $data]} {
        error "no data file $data"
    }
    set handle [open $data r]
    set text [read $handle]
    close $handle

    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 1 || ![string is double -strict $line]} {
            error "line $number of $data is not one number: $line"
        }
        lappend values $line
    }
    if {[llength $values] < 2} {
        error "$data holds [llength $values] values, two or more needed"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        error "every value in $data is the same"
    }

    set width [expr {double($high - $low) / $bins}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set bin [expr {min($bins - 1, int(($value - $low) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set lines {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend lines [format "%.6g %d" [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]]
    }
    write_lines $out [format "# center count, bin width %.6g" $width] $lines
}

set command [lindex $argv 0]
set arguments [lrange $argv 1 end]
switch -- $command {
    linearity {
        if {[llength $arguments] != 2} usage
        linearity {*}$arguments
    }
    settling {
        if {[llength $arguments] != 2} usage
        settling {*}$arguments
    }
    noise {
        if {[llength $arguments] < 3} usage
        noise [lindex $arguments 0] [lrange $arguments 1 end]
    }
    totals {
        if {[llength $arguments] < 3} usage
        totals [lindex $arguments 0] [lrange $arguments 1 end]
    }
    timing {
        if {[llength $arguments] != 4} usage
        timing {*}$arguments
    }
    histogram {
        if {[llength $arguments] != 3} usage
        histogram {*}$arguments
    }
    default usage
}
