source [file join [file dirname [info script]] .. scripts logic_figures.tcl]

tcltest::test counts-1 {counts from a bench log, in any order} -body {
    printed_counts "vvp start\nseq_failures = 3\nreset_unknowns = 0\nfailures = 12\n" \
        {reset_unknowns seq_failures failures}
} -result {reset_unknowns 0 seq_failures 3 failures 12}

tcltest::test counts-2 {a count that is missing fails} -body {
    printed_counts "reset_unknowns = 0\n" {reset_unknowns seq_failures}
} -returnCodes error -result {seq_failures is printed 0 times}

tcltest::test counts-3 {a garbled count fails} -body {
    printed_counts "failures = x1\n" {failures}
} -returnCodes error -result {failures is not a count: x1}

tcltest::test counts-4 {a count printed twice fails} -body {
    printed_counts "failures = 0\nfailures = 4\n" {failures}
} -returnCodes error -result {failures is printed 2 times}

tcltest::test counts-5 {a prefixed name is not the count} -body {
    printed_counts "sync_failures = 2\nfailures = 5\n" {failures}
} -result {failures 5}

tcltest::test counts-6 {the mode synchroniser's count is kept apart from the test synchroniser's} -body {
    list [printed_counts "mode_sync_failures = 4\nsync_failures = 0\n" {sync_failures mode_sync_failures}] \
        [printed_counts "sync_failures = 2\nmode_sync_failures = 0\n" {sync_failures mode_sync_failures}]
} -result {{sync_failures 0 mode_sync_failures 4} {sync_failures 2 mode_sync_failures 0}}

tcltest::test route-1 {the last count of the router is taken} -body {
    route_violations [join {
        "[INFO DRT-0199]   Number of violations = 25."
        "[INFO DRT-0199]   Number of violations = 7."
        "[INFO DRT-0199]   Number of violations = 0."
    } \n]
} -result 0

tcltest::test route-2 {a count left after the last pass is kept} -body {
    route_violations [join {
        "[INFO DRT-0199]   Number of violations = 0."
        "[INFO DRT-0199]   Number of violations = 3."
    } \n]
} -result 3

tcltest::test route-3 {a log without a count fails} -body {
    route_violations {[INFO DRT-0195] Start 0th optimization iteration.}
} -returnCodes error -result {no violation count from the detailed router}

tcltest::test slack-1 {setup and hold slack of a session} -body {
    set text "setup_slack = 3.4573\nhold_slack = -0.0125\n"
    list [session_slack $text setup] [session_slack $text hold]
} -result {3.4573 -0.0125}

tcltest::test slack-2 {a missing or garbled slack fails} -body {
    list [catch {session_slack "setup_slack = 3.4\n" hold}] [catch {session_slack "hold_slack = nan?\n" hold}]
} -result {1 1}

tcltest::test slack-3 {an unconstrained session fails} -body {
    session_slack "setup_slack = 1e+30\n" setup
} -returnCodes error -result {setup slack 1e+30, so no path is constrained}

tcltest::test worst-1 {least slack, either corner first} -body {
    list [worst_slack {slow 0.65 fast 0.165}] [worst_slack {fast 0.165 slow 0.65}] \
        [worst_slack {slow -0.2 fast 0.1}] [worst_slack {fast 0.1 slow -0.2}]
} -result {0.165 0.165 -0.2 -0.2}

tcltest::test worst-2 {no corner or a garbled slack fails} -body {
    list [catch {worst_slack {}}] [catch {worst_slack {slow 1.0 fast {}}}]
} -result {1 1}
