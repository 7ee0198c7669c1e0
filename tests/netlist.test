source [file join [file dirname [info script]] .. scripts netlist.tcl]
namespace import ::plucol::netlist::*

proc case_file {name} {
    file join [file dirname [info script]] cases $name
}
set case_dir [file join [file dirname [info script]] cases]

# subcircuit reading

tcltest::test subckt-1 {elements of the named subcircuit only} -body {
    llength [read_subckt [file join $case_dir stage_extracted.spice] plucol_sc]
} -result 11

tcltest::test subckt-2 {missing file fails} -body {
    read_subckt [file join $case_dir no_such.spice] plucol_sc
} -returnCodes error -match glob -result {no netlist *}

tcltest::test subckt-3 {missing subcircuit fails} -body {
    read_subckt [file join $case_dir stage_extracted.spice] plucol_core
} -returnCodes error -match glob -result {no subcircuit plucol_core *}

tcltest::test subckt-4 {subcircuit without .ends fails} -body {
    read_subckt [file join $case_dir stage_open.spice] plucol_sc
} -returnCodes error -match glob -result {*has no .ends}

# switch by its nets

tcltest::test switch-1 {S1 found with drain and source either way round} -body {
    set stage [read_subckt [file join $case_dir stage_extracted.spice] plucol_sc]
    list [find_devices $stage sky130_fd_pr__pfet_01v8 p1e_b {sum out}] \
        [find_devices $stage sky130_fd_pr__pfet_01v8 p1e_b {out sum}]
} -result {x0 x0}

tcltest::test switch-2 {the dummy with both ends on out and a device on another gate are not S1} -body {
    set stage [read_subckt [file join $case_dir stage_extracted.spice] plucol_sc]
    list [find_devices $stage sky130_fd_pr__pfet_01v8 p1e_buf {out out}] \
        [find_devices $stage sky130_fd_pr__pfet_01v8 p1e_buf {sum out}] \
        [find_devices $stage sky130_fd_pr__nfet_01v8 p1e_b {sum out}]
} -result {x1 {} {}}

# values and coupling

tcltest::test value-1 {scale suffixes} -body {
    list [spice_value 2f] [spice_value 1.5p] [spice_value 3meg] [spice_value 4m] [spice_value 1e-15] [spice_value 35a] [spice_value 0.25fF]
} -result {2e-15 1.5e-12 3000000.0 0.004 1e-15 3.5e-17 2.5e-16}

tcltest::test value-2 {garbled number fails} -body {
    spice_value about
} -returnCodes error -result {not a SPICE number: about}

tcltest::test coupling-1 {clock nets onto sum, either node order, case folded} -body {
    set stage [read_subckt [file join $case_dir stage_extracted.spice] plucol_sc]
    format %.4f [coupling $stage sum {p1e p1e_b p1e_buf p1 p1_b p1_buf p2 p2_b p2_buf}]
} -result 0.0920

tcltest::test coupling-2 {nets that are not listed are left out} -body {
    set stage [read_subckt [file join $case_dir stage_extracted.spice] plucol_sc]
    list [format %.2f [coupling $stage sum {out}]] [format %.2f [coupling $stage sum {col}]] \
        [format %.2f [coupling $stage p1_b {col}]]
} -result {0.31 0.00 0.20}

tcltest::test coupling-3 {garbled capacitor value fails} -body {
    coupling [read_subckt [file join $case_dir stage_garbled.spice] plucol_sc] sum {p1e_b}
} -returnCodes error -result {not a SPICE number: about}

# noise totals

tcltest::test noise-1 {device total, not its parts or another copy} -body {
    list [noise_part [file join $case_dir noise_parts.txt] xsc_a.x0] \
        [noise_part [file join $case_dir noise_parts.txt] xsc_c.x0]
} -result {7.2e-05 9.9e-05}

tcltest::test noise-2 {absent device fails} -body {
    noise_part [file join $case_dir noise_parts.txt] xsc_a.x7
} -returnCodes error -match glob -result {*has 0 totals for xsc_a.x7*}

tcltest::test noise-3 {missing listing fails} -body {
    noise_part [file join $case_dir no_such.txt] xsc_a.x0
} -returnCodes error -match glob -result {no noise listing *}

# coupling bench

proc coupling_bench {netlist} {
    set script [file join [file dirname [info script]] .. scripts coupling.tcl]
    set ::env(SIGNOFF_NETLIST) $netlist
    set status [catch {exec tclsh $script 2>@1} output]
    unset ::env(SIGNOFF_NETLIST)
    return [list $status $output]
}

tcltest::test bench-1 {clock coupling onto sum in the extracted core} -body {
    lassign [coupling_bench [file join $case_dir core_extracted.spice]] status output
    list $status [regexp -inline -line {^clock_sum_ff = .*$} $output] \
        [regexp -inline -line {^sum_out_ff = .*$} $output] [regexp -inline -line {^sum_xsc_p1e_b_ff = .*$} $output]
} -result {0 {{clock_sum_ff = 0.1250}} {{sum_out_ff = 0.4000}} {{sum_xsc_p1e_b_ff = 0.0600}}}

tcltest::test bench-4 {the low-gain lines and their inverter outputs count, each on its own} -body {
    lassign [coupling_bench [file join $case_dir core_extracted.spice]] status output
    list $status [regexp -inline -line {^sum_xsc_p2l_b_ff = .*$} $output] \
        [regexp -inline -line {^sum_p1l_ff = .*$} $output] [regexp -inline -line {^sum_xsc_p2l_buf_ff = .*$} $output]
} -result {0 {{sum_xsc_p2l_b_ff = 0.0200}} {{sum_p1l_ff = 0.0050}} {{sum_xsc_p2l_buf_ff = 0.0000}}}

tcltest::test bench-5 {a low-gain net missing from the extraction fails} -body {
    lassign [coupling_bench [file join $case_dir core_renamed_low.spice]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {net xsc_p2l_buf is not in the extracted plucol_core}}

tcltest::test bench-2 {a clock net missing from the extraction fails} -body {
    lassign [coupling_bench [file join $case_dir core_renamed.spice]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {net xsc_p2_buf is not in the extracted plucol_core}}

tcltest::test bench-3 {a missing netlist fails} -body {
    lassign [coupling_bench [file join $case_dir no_such.spice]] status output
    list $status [string match {no netlist *} $output]
} -result {1 1}
