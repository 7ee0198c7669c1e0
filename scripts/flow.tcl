#!/usr/bin/env tclsh
# stock OpenROAD flow on the row sequencer, then slack at its slow and fast corners
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_figures.tcl]
set work [file join $root build flow]
set platform sky130hd
set design plucol_seq
set results [file join $work results $platform $design base]
set logs [file join $work logs $platform $design base]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

proc fail {message} {
    puts stderr $message
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

proc read_text {path} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# fresh run
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder $platform $design]
}
file mkdir $work
set started [clock milliseconds]
set status [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores all >& [file join $work flow.log]
}]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    puts stderr [join [lrange [split [read_text [file join $work flow.log]] \n] end-30 end] \n]
    fail "the flow failed, see build/flow/flow.log"
}

# routed violations
if {[catch {route_violations [read_text [file join $logs 5_2_route.log]]} route_count]} {
    fail "5_2_route.log: $route_count"
}

# one openroad session a corner on the final database
set odb [file join $results 6_final.odb]
if {![file readable $odb]} { fail "missing $odb" }
set corners [dict create \
    slow [list sky130_fd_sc_hd__ss_100C_1v60.lib max] \
    fast [list sky130_fd_sc_hd__ff_n40C_1v95.lib min]]

dict for {corner setting} $corners {
    lassign $setting library extreme
    set spef [file join $work $design.$corner.spef]
    set script [file join $work sta_$corner.tcl]
    file delete $spef
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [file join $liberty $library]" \
        "read_db $odb" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file [file join $rules rules.openrcx.sky130A.$extreme.calibre]" \
        "write_spef $spef" \
        "read_spef $spef" \
        "set ::clock_tree_built 1" \
        "read_sdc [file join $root flow plucol_seq.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "puts \"setup_slack = \[sta::worst_slack -max\]\"" \
        "puts \"hold_slack = \[sta::worst_slack -min\]\"" \
        "report_checks -path_delay max -format full_clock_expanded" \
        "report_checks -path_delay min -format full_clock_expanded" \
        "exit"] \n]
    close $channel

    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit $script >& $log}]} {
        fail "timing at $corner failed, see $log"
    }
    set text [read_text $log]
    if {![file exists $spef] || ![file size $spef]} { fail "no parasitics written at $corner" }
    foreach check {setup hold} {
        if {[catch {session_slack $text $check} value]} {
            fail "timing at $corner: $value"
        }
        dict set slack $check $corner $value
    }
}

# figures, worst over both corners
puts "route_violations = $route_count"
foreach check {setup hold} {
    dict for {corner value} [dict get $slack $check] {
        puts [format "%s_slack_%s_ns = %.3f" $check $corner $value]
    }
    puts [format "%s_slack_ns = %.3f" $check [worst_slack [dict get $slack $check]]]
}
puts [format "run_time_s = %.0f" $seconds]
