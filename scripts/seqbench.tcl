#!/usr/bin/env tclsh
# Icarus benches of the row sequencer, run in $SIGNOFF_DIR
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_figures.tcl]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seqbench]}]
file mkdir $work

# the model takes the typical parameters of the build's own model run
set params [file join $root build model tt.params]
if {![file readable $params]} {
    puts stderr "missing $params, made by make model-params"
    exit 1
}

set sequencer [file join $root rtl plucol_seq.sv]
set benches [list \
    seq_reset [list $sequencer [file join $root tests seq_reset_tb.sv]] {} {reset_unknowns seq_failures} \
    seq_sync [list $sequencer [file join $root tests seq_sync_tb.sv]] {} {sync_failures mode_sync_failures} \
    seqbench [list $sequencer [file join $root model plucol_channel_model.sv] [file join $root benches seqbench.sv]] \
        [list +params=$params +seed=1] {failures}]

foreach {name sources arguments names} $benches {
    set image [file join $work $name]
    if {[catch {exec iverilog -g2012 -I [file join $root tests] -o $image {*}$sources 2>@ stderr}]} {
        puts stderr "$name does not compile"
        exit 1
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@ stderr} log]} {
        puts $log
        puts stderr "$name failed"
        exit 1
    }
    puts $log
    if {[catch {printed_counts $log $names} counts]} {
        puts stderr "$name: $counts"
        exit 1
    }
}
