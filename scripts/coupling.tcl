#!/usr/bin/env tclsh
# wire coupling onto the summing node in the extracted core, from $SIGNOFF_NETLIST
source [file join [file dirname [info script]] netlist.tcl]
namespace import ::plucol::netlist::*

set clocks {p1e p1 p2 xsc_p1e_b xsc_p1e_buf xsc_p1_b xsc_p1_buf xsc_p2_b xsc_p2_buf
    p1l p2l xsc_p1l_b xsc_p1l_buf xsc_p2l_b xsc_p2l_buf}

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "SIGNOFF_NETLIST is not set"
    exit 1
}
if {[catch {
    set core [read_subckt $env(SIGNOFF_NETLIST) plucol_core]

    # a renamed net would read as no coupling, so every net must be there
    set nodes {}
    foreach words $core {
        if {[string match {[cx]*} [lindex $words 0]]} {
            lappend nodes {*}[lrange $words 1 4]
        }
    }
    foreach net [list sum out {*}$clocks] {
        if {$net ni $nodes} {
            error "net $net is not in the extracted plucol_core"
        }
    }

    foreach net $clocks {
        puts [format "sum_%s_ff = %.4f" $net [coupling $core sum [list $net]]]
    }
    puts [format "sum_out_ff = %.4f" [coupling $core sum {out}]]
    puts [format "clock_sum_ff = %.4f" [coupling $core sum $clocks]]
} message]} {
    puts stderr $message
    exit 1
}
