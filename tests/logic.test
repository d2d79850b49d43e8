package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib logic.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc summary {result} {
    list [dict get $result checks] [dict get $result failures] [dict keys [dict get $result failed]]
}

# CHECKS

test checks-pass {passed checks are counted and none failed} -body {
    summary [logic::checks [case logic_checks_pass.txt]]
} -result {3 0 {}}

test checks-failed {FAIL lines are counted and named, with their text} -body {
    set result [logic::checks [case logic_checks_failed.txt]]
    list {*}[summary $result] [string range [dict get [dict get $result failed] code_01] 0 27]
} -result {4 2 {code_01 range_low_outside} {expected done with code 1 (f}}

test checks-unknown-line {a line of any other form stops the bench} -body {
    logic::checks [case logic_checks_unknown_line.txt]
} -returnCodes error -match glob -result {*line not understood*VCD info*}

test checks-no-summary {a bench stopped by its watchdog fails} -body {
    logic::checks [case logic_checks_no_summary.txt]
} -returnCodes error -match glob -result {*not understood*watchdog*}

test checks-early-finish {a finish before the summary fails} -body {
    logic::checks [case logic_checks_early_finish.txt]
} -returnCodes error -match glob -result {*finished before its summary*}

test checks-miscount {a summary that disagrees with the lines fails} -body {
    logic::checks [case logic_checks_miscount.txt]
} -returnCodes error -match glob -result {*3 checks and 1 failures, the lines 2 and 1*}

test checks-twice {a check reported twice fails} -body {
    logic::checks [case logic_checks_twice.txt]
} -returnCodes error -match glob -result {*code_00 is reported twice*}

test checks-after-summary {a check after the summary fails} -body {
    logic::checks [case logic_checks_after_summary.txt]
} -returnCodes error -match glob -result {*after the summary*}

test checks-lowercase {a verdict other than pass or FAIL fails} -body {
    logic::checks [case logic_checks_lowercase_fail.txt]
} -returnCodes error -match glob -result {*not understood*}

test checks-empty {an empty output fails} -body {
    logic::checks [case logic_empty.txt]
} -returnCodes error -result {logic: empty output}

test checks-cut {output cut before its summary fails} -body {
    logic::checks "check code_00 pass\ncheck code_01 pa"
} -returnCodes error -match glob -result {*not understood*}

# MERGE

test merge-sum {runs add up, failures in the order of the runs} -body {
    set first [logic::checks [case logic_checks_failed.txt]]
    set second [logic::checks "check stuck_en_low FAIL late\ncheck code_05 pass\nsummary checks 2 failures 1"]
    set merged [logic::merge [list $first $second]]
    list {*}[summary $merged] [llength [dict get $merged names]]
} -result {6 3 {code_01 range_low_outside stuck_en_low} 6}

test merge-twice {a check reported by two runs fails} -body {
    set first [logic::checks [case logic_checks_pass.txt]]
    set second [logic::checks "check code_01 pass\nsummary checks 1 failures 0"]
    logic::merge [list $first $second]
} -returnCodes error -match glob -result {*code_01 is reported by two runs*}

test missing-names {required names without a check are listed} -body {
    logic::missing [logic::checks [case logic_checks_pass.txt]] {code_00 code_01 code_02 code_63}
} -result {code_02 code_63}

# RESET TEST

test reset-known {every output known after reset gives zero} -body {
    logic::unknown_outputs [case logic_reset_known.txt]
} -result 0

test reset-unknown {unknown bits are added up over the outputs} -body {
    logic::unknown_outputs [case logic_reset_unknown.txt]
} -result 7

test reset-missing-output {an output without a count fails} -body {
    logic::unknown_outputs [case logic_reset_missing_output.txt]
} -returnCodes error -match glob -result {*no count for ready*}

test reset-bad-sum {a summary that is not the sum fails} -body {
    logic::unknown_outputs [case logic_reset_bad_sum.txt]
} -returnCodes error -match glob -result {*gives 0 unknown bits, the lines 2*}

test reset-known-before {outputs known before reset make the test void} -body {
    logic::unknown_outputs [case logic_reset_known_before.txt]
} -returnCodes error -match glob -result {*proves nothing*}

test reset-no-summary {a test stopped before its summary fails} -body {
    logic::unknown_outputs [case logic_reset_no_summary.txt]
} -returnCodes error -match glob -result {*stopped early*}

test reset-repeated {an output counted twice fails} -body {
    logic::unknown_outputs "unknown_before_reset 15\nunknown code 0\nunknown code 1\nsummary unknown_outputs 1"
} -returnCodes error -match glob -result {*repeated output in "unknown code 1"*}

test reset-empty {an empty output fails} -body {
    logic::unknown_outputs [case logic_empty.txt]
} -returnCodes error -result {logic: empty output}

# BENCH SCRIPT

test bench-no-folder {the bench stops without SIGNOFF_DIR} -body {
    set status [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] \
        [file join $root benches logic.tcl] 2>@1} message]
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test bench-no-tool {the bench stops when iverilog is not on the path} -body {
    set folder [file join /tmp logic_no_tool_[pid]]
    set status [catch {exec env PATH=$folder SIGNOFF_DIR=$folder [info nameofexecutable] \
        [file join $root benches logic.tcl] 2>@1} message]
    list $status [string match "*iverilog not found*" $message] [file exists $folder]
} -result {1 1 0}

cleanupTests
