package require Tcl 8.6
package provide plucol::netlist 1.0

namespace eval ::plucol::netlist {
    namespace export read_subckt find_devices spice_value coupling noise_part
}

# a whole text file in lower case
proc ::plucol::netlist::read_lower {path kind} {
    if {![file readable $path]} {
        error "no $kind $path"
    }
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle
    return $text
}

# element lines of one subcircuit, continuations joined, in lower case
proc ::plucol::netlist::read_subckt {path name} {
    set text [read_lower $path netlist]

    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set name [string tolower $name]
    set inside 0
    set elements {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            return $elements
        }
        lappend elements $words
    }
    if {$inside} {
        error "subcircuit $name in $path has no .ends"
    }
    error "no subcircuit $name in $path"
}

# instances of a kit MOS model on these nets: gate, and drain and source in either order
proc ::plucol::netlist::find_devices {elements model gate ends} {
    set model [string tolower $model]
    set ends [lsort [string tolower $ends]]
    set found {}
    foreach words $elements {
        if {![string match x* [lindex $words 0]] || [llength $words] < 6} {
            continue
        }
        lassign $words name drain device_gate source body device_model
        if {$device_model eq $model && $device_gate eq [string tolower $gate]
                && [lsort [list $drain $source]] eq $ends} {
            lappend found $name
        }
    }
    return $found
}

# a SPICE number with its scale suffix, in plain units
proc ::plucol::netlist::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# total capacitance in fF between one net and any of the others
proc ::plucol::netlist::coupling {elements net others} {
    set net [string tolower $net]
    set others [string tolower $others]
    set total 0.0
    foreach words $elements {
        if {![string match c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor line with no value: $words"
        }
        lassign $words name first second value
        regexp {^c=(.*)$} $value -> value
        if {($first eq $net && $second in $others) || ($second eq $net && $first in $others)} {
            set total [expr {$total + 1e15 * [spice_value $value]}]
        }
    }
    return $total
}

# one device's integrated output noise from the lines of ngspice's print of the noise totals
proc ::plucol::netlist::noise_part {path instance} {
    set text [read_lower $path "noise listing"]
    set pattern "^onoise_total\\.m\\.[string tolower $instance]\\.m\[^.\\s\]+ = (\\S+)\\s*$"
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] != 2} {
        error "noise listing $path has [expr {[llength $matches] / 2}] totals for $instance, expected 1"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || $value < 0} {
        error "noise total of $instance is not a positive number: $value"
    }
    return $value
}
