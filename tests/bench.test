package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib bench.tcl]

# HELPERS

# A 2 MHz clock of 30% duty with 1 ns edges, a bias current that moves by
# drift percent across the record, and a supply current of 5 uA.
proc clock_table {drift} {
    set times {}
    set clk {}
    set bias {}
    set supply {}
    set stop 10e-6
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set phase [expr {fmod($time, 500e-9)}]
        if {$phase < 1e-9} {
            set level [expr {1.8 * $phase / 1e-9}]
        } elseif {$phase < 150e-9} {
            set level 1.8
        } elseif {$phase < 151e-9} {
            set level [expr {1.8 * (151e-9 - $phase) / 1e-9}]
        } else {
            set level 0.0
        }
        lappend times $time
        lappend clk $level
        lappend bias [expr {270e-9 * (1 + $drift / 100.0 * $time / $stop)}]
        lappend supply -5e-6
    }
    return [dict create names [list time v(clk) $bench::bias i(vsup)] time $times \
        v(clk) $clk $bench::bias $bias i(vsup) $supply]
}

# SLICE

test slice-window {a window keeps the samples from its start to its end} -body {
    lassign [bench::slice {0 1 2 3 4 5} {10 11 12 13 14 15} 1.5 3.5] times values
    list $times $values
} -result {{1 2 3} {11 12 13}}

test slice-open {without an end the window runs to the end} -body {
    lindex [bench::slice {0 1 2 3} {10 11 12 13} 2] 1
} -result {12 13}

# CLOCK

test clock-known {frequency, duty and current of a known clock} -body {
    set result [bench::clock [clock_table 0.0] 1e-6 1.8]
    list [format %.4f [expr {[dict get $result freq] / 1e6}]] \
        [format %.3f [dict get $result duty]] \
        [format %.2f [expr {[dict get $result current] * 1e6}]] \
        [format %.3f [dict get $result bias_drift_pct]]
} -result {2.0000 0.300 5.00 0.000}

test clock-bias-moves {a bias current that moves 1% fails the run} -body {
    bench::clock [clock_table 1.0] 1e-6 1.8
} -returnCodes error -match glob -result {bench: bias current moved*}

test clock-bias-falls {a falling bias current fails as well} -body {
    bench::clock [clock_table -1.0] 1e-6 1.8
} -returnCodes error -match glob -result {bench: bias current moved*}

test clock-too-late {a window with too few periods fails} -body {
    bench::clock [clock_table 0.0] 9e-6 1.8
} -returnCodes error -match glob -result {*whole periods*}

test clock-skip {skipping two periods measures from the third rise} -body {
    set result [bench::clock [clock_table 0.0] 1e-6 1.8 2]
    list [dict get $result periods] [format %.4f [expr {[dict get $result from] * 1e6}]]
} -result {15 2.0005}

# STEPPED TRANSIENT
# The RC deck of the spice tests, halted twice and then run past its end.

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    bench_test_[pid]]
file mkdir $scratch
file copy -force [file join $here cases rc_charge.cir] $scratch

proc last_time {handle} {
    lindex [measure::column [bench::table $handle [file join $::scratch steps.txt] \
        [list v(out)]] time] end
}

test stepped-halts {each call halts just after its breakpoint} -setup {
    set handle [bench::open_session [file join $scratch rc_charge.cir]]
} -body {
    bench::run_to $handle 2e-6 1
    set first [last_time $handle]
    spice::do $handle "alterparam rval=2k"
    bench::run_to $handle 3e-6
    set second [last_time $handle]
    list [expr {$first > 2e-6 && $first < 2.05e-6}] [expr {$second > 3e-6 && $second < 3.05e-6}]
} -cleanup {
    spice::stop $handle
} -result {1 1}

test stepped-past-end {a breakpoint beyond the transient's end fails} -setup {
    set handle [bench::open_session [file join $scratch rc_charge.cir]]
    set saved $bench::running
    set bench::running 1e-6
} -body {
    bench::run_to $handle 2e-6 1
} -cleanup {
    set bench::running $saved
    spice::stop $handle
} -returnCodes error -match glob -result {bench: the transient ended before its breakpoint*}

file delete -force $scratch

# BREAKPOINT HALT

test halt-1.1 {the halt line is let through, also on the end of the breakpoint line} -body {
    list [regexp $bench::halt "doAnalyses: pause requested"] \
        [regexp $bench::halt "13: condition met: stop  when time > 3.30352e-06doAnalyses: pause requested"] \
        [regexp $bench::halt "4 : condition met: stop  when time > 1.23e-05doAnalyses: pause requested"]
} -result {1 1 1}

test halt-1.2 {an error or other text ahead of the halt is still judged} -body {
    list [regexp $bench::halt "Error: no convergence doAnalyses: pause requested"] \
        [regexp $bench::halt "Timestep too small; doAnalyses: TRAN"] \
        [regexp $bench::halt "condition met: stop when time > 1e-6"]
} -result {0 0 0}

cleanupTests
