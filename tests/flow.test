package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib flow.tcl]

proc case {name} {
    flow::read_text [file join $::here cases $name]
}

# REPORT FILES

test read-missing {a report that is not there fails} -body {
    flow::read_report [file join $here cases flow_nothing_here.txt]
} -returnCodes error -match glob -result {flow: no report *}

test read-empty {an empty report fails} -body {
    flow::read_report [file join $here cases flow_empty.txt]
} -returnCodes error -match glob -result {flow: empty report *}

test read-text-empty {read_text takes an empty file} -body {
    string length [flow::read_text [file join $here cases flow_empty.txt]]
} -result 0

# DETAILED ROUTING

test route-clean {three iterations down to none} -body {
    flow::route_violations [case flow_route_clean.log]
} -result 0

test route-rerun {after an antenna rerun the last count holds, not the smallest or largest} -body {
    flow::route_violations [case flow_route_rerun.log]
} -result 2

test route-truncated {a log that stops inside routing fails} -body {
    flow::route_violations [case flow_route_truncated.log]
} -returnCodes error -match glob -result {*stops before the end of routing}

test route-garbled {a garbled count fails} -body {
    flow::route_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result {*not understood*1O.*}

test route-empty {a log with no count fails} -body {
    flow::route_violations [case flow_empty.txt]
} -returnCodes error -match glob -result {*no violation count*}

# CELL USAGE

test usage-total {total count and area} -body {
    dict get [flow::cell_usage [case flow_cell_usage.txt]] Total
} -result {2478 18705.44}

test usage-kind {a kind of several words} -body {
    dict get [flow::cell_usage [case flow_cell_usage.txt]] "Multi-Input combinational cell"
} -result {392 3046.67}

test usage-no-total {a report cut before its total fails} -body {
    flow::cell_usage [case flow_cell_usage_no_total.txt]
} -returnCodes error -match glob -result {*no total}

test usage-garbled {a garbled count fails} -body {
    flow::cell_usage [case flow_cell_usage_garbled.txt]
} -returnCodes error -match glob -result {*Sequential cell*17A*}

test usage-missing {no cell type report fails} -body {
    flow::cell_usage [case flow_route_clean.log]
} -returnCodes error -match glob -result {*no cell type report}

# WORST SLACK

test slack-groups {the worst of three groups is the middle one} -body {
    flow::worst_slack [case flow_checks_groups.txt]
} -result 4.3917

test slack-all {every path gives its slack, in order} -body {
    flow::slacks [case flow_checks_groups.txt]
} -result {58.8978 4.3917 47.3806}

test slack-violated-last {a violated hold path after a met one} -body {
    flow::worst_slack [case flow_checks_hold.txt]
} -result -0.0412

test slack-violated-first {the same paths in the other order} -body {
    flow::worst_slack [case flow_checks_hold_swapped.txt]
} -result -0.0412

test slack-no-paths {a report without paths fails} -body {
    flow::worst_slack [case flow_checks_no_paths.txt]
} -returnCodes error -match glob -result {*no paths}

test slack-truncated {a path without its slack fails} -body {
    flow::worst_slack [case flow_checks_truncated.txt]
} -returnCodes error -match glob -result {*no slack*}

test slack-garbled {a garbled slack fails} -body {
    flow::worst_slack [case flow_checks_garbled.txt]
} -returnCodes error -match glob -result {*slack is not a number*}

test slack-empty {an empty report fails} -body {
    flow::worst_slack [case flow_empty.txt]
} -returnCodes error -match glob -result {*no slack*}

# PATH DELAY AND DERATE

test delay-rise-edge {launched at time zero, the delay is the arrival} -body {
    flow::path_delay [case flow_path_derated.txt]
} -result 4.355104

test delay-fall-edge {launched at the falling edge, the edge time comes off} -body {
    format %.6f [flow::path_delay [case flow_path_fall_edge.txt]]
} -result 2.500000

test delay-no-paths {no path gives an empty delay} -body {
    flow::path_delay [case flow_checks_no_paths.txt]
} -result {}

test delay-two-paths {a report of several paths fails} -body {
    flow::path_delay [case flow_checks_groups.txt]
} -returnCodes error -match glob -result {*exactly one path*}

test delay-summary {an arrival that disagrees with its summary fails} -body {
    flow::path_delay [case flow_path_mismatch.txt]
} -returnCodes error -match glob -result {*disagrees*}

test delay-no-edge {a path without its launch edge fails} -body {
    flow::path_delay [case flow_path_no_edge.txt]
} -returnCodes error -match glob -result {*no launch clock edge*}

test delay-truncated {a path without its summary fails} -body {
    flow::path_delay [case flow_checks_truncated.txt]
} -returnCodes error -match glob -result {*data arrival time and its summary*}

test derate-late {5% late from the two reports of one path} -body {
    set plain [flow::path_delay [case flow_path_plain.txt]]
    set derated [flow::path_delay [case flow_path_derated.txt]]
    format %.3f [flow::derate_change $plain $derated]
} -result 5.000

test derate-early {the same pair read the other way is an early derate} -body {
    format %.3f [flow::derate_change 4.355104 4.147718]
} -result -4.762

test derate-zero-delay {a path of no delay fails} -body {
    flow::derate_change 0.0 0.1
} -returnCodes error -match glob -result {*without derate is 0.0}

# CHECK_SETUP

test setup-clean {an empty check is clean} -body {
    flow::setup_problems [case flow_empty.txt]
} -result {}

test setup-warnings {two problems, their pins left out} -body {
    llength [flow::setup_problems [case flow_setup_warnings.txt]]
} -result 2

cleanupTests
