package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib measure.tcl]
source [file join [file dirname $here] benches lib start.tcl]

# HELPERS

# Exponential approach to final from start, sampled every 10 ns.
proc approach {start final tau stop} {
    set times {}
    set values {}
    for {set index 0} {$index * 10e-9 <= $stop} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend values [expr {$final + ($start - $final) * exp(-$time / $tau)}]
    }
    return [list $times $values]
}

proc periods {first intervals} {
    set rises [list $first]
    foreach interval $intervals {
        lappend rises [expr {[lindex $rises end] + $interval}]
    }
    return $rises
}

# SETTLED

test settled-from-above {an overshoot leaves the 5% band at tau*ln(20)} -body {
    lassign [approach 3.0 1.0 1e-6 20e-6] times values
    set time [start::settled $times $values 1.0 0.05 20e-6]
    expr {abs($time - 1e-6 * log(40)) < 20e-9}
} -result 1

test settled-from-below {a rise from zero settles at tau*ln(20)} -body {
    lassign [approach 0.0 1.0 2e-6 40e-6] times values
    set time [start::settled $times $values 1.0 0.05 40e-6]
    expr {abs($time - 2e-6 * log(20)) < 20e-9}
} -result 1

test settled-limit {samples after the limit are not judged} -body {
    lassign [approach 0.0 1.0 2e-6 40e-6] times values
    lset values end 5.0
    set time [start::settled $times $values 1.0 0.05 30e-6]
    expr {$time < 7e-6}
} -result 1

# FIRST VALID EDGE

test first-valid-after-slow-start {three long periods, then the right one} -body {
    set rises [periods 1e-6 {800e-9 700e-9 600e-9 500e-9 500e-9 500e-9 500e-9}]
    format %.4g [start::first_valid $rises 500e-9 0.05 10e-6]
} -result 3.1e-06

test first-valid-fast-start {short periods count as invalid too} -body {
    set rises [periods 1e-6 {300e-9 400e-9 500e-9 510e-9 490e-9}]
    format %.4g [start::first_valid $rises 500e-9 0.05 10e-6]
} -result 1.7e-06

test first-valid-glitch-resets {a bad period after good ones restarts the count} -body {
    set rises [periods 0.0 {500e-9 500e-9 2000e-9 500e-9 500e-9}]
    format %.4g [start::first_valid $rises 500e-9 0.05 10e-6]
} -result 3e-06

test first-valid-never {a clock that never settles fails} -body {
    set rises [periods 0.0 {800e-9 800e-9 800e-9}]
    start::first_valid $rises 500e-9 0.05 10e-6
} -returnCodes error -match glob -result {start: no valid clock*}

# RUNTS

test runts-none {an even clock has none} -body {
    set rises [periods 0.0 {500e-9 500e-9 500e-9 500e-9}]
    set falls [lmap rise $rises {expr {$rise + 250e-9}}]
    start::runts $rises $falls 0.8
} -result 0

test runts-short-high {one cut high pulse is found} -body {
    set rises [periods 0.0 {500e-9 500e-9 500e-9 500e-9}]
    set falls [lmap rise $rises {expr {$rise + 250e-9}}]
    lset falls 2 [expr {[lindex $rises 2] + 60e-9}]
    start::runts $rises $falls 0.8
} -result 1

test runts-short-low {one cut low pulse is found} -body {
    set rises {0.0 500e-9 1000e-9 1300e-9 1800e-9}
    set falls {250e-9 750e-9 1250e-9 1550e-9 2050e-9}
    start::runts $rises $falls 0.8
} -result 1

test runts-too-few {two pulses cannot be judged} -body {
    start::runts {0.0 500e-9} {250e-9 750e-9} 0.8
} -returnCodes error -match glob -result {start: too few pulses*}

test runts-least {a count under the least pulses fails, naming both counts} -body {
    set rises [periods 0.0 {500e-9 500e-9 500e-9 500e-9}]
    set falls [lmap rise $rises {expr {$rise + 250e-9}}]
    start::runts $rises $falls 0.8 5
} -returnCodes error -result {start: too few pulses to judge runts (5 high, 4 low, need 5)}

# SHORTEST PULSE

test shortest-even {an even clock gives one} -body {
    set rises [periods 0.0 {500e-9 500e-9 500e-9 500e-9}]
    set falls [lmap rise $rises {expr {$rise + 250e-9}}]
    format %.4f [start::shortest $rises $falls]
} -result 1.0000

test shortest-high-first {a 60% high pulse wins over a 90% low one} -body {
    set rises {0.0 500e-9 1000e-9 1475e-9 1975e-9 2475e-9}
    set falls {250e-9 650e-9 1250e-9 1725e-9 2225e-9 2725e-9}
    format %.4f [start::shortest $rises $falls]
} -result 0.6000

test shortest-low-first {a 60% low pulse wins over a 90% high one} -body {
    set rises {0.0 500e-9 1000e-9 1400e-9 1900e-9 2400e-9}
    set falls {250e-9 725e-9 1250e-9 1650e-9 2150e-9 2650e-9}
    format %.4f [start::shortest $rises $falls]
} -result 0.6000

# SLOW RAMP EDGES
# Case tables: a supply ramp to 1.8 V over 1 ms, CLK undriven and above
# half the supply around 100 us, and 500 ns periods from 800 us.

proc case_table {name} {
    set table [measure::read_table [file join $::here cases $name]]
    return [list [measure::column $table time] [measure::column $table v(clk)] \
        [measure::column $table v(vdd)]]
}

test ramp-edges-whole {edges at half the local supply, from the first at 800.001 us} -body {
    lassign [start::ramp_edges {*}[case_table slowramp_whole.txt] 0.6] rises falls
    list [llength $rises] [llength $falls] [format %.4f [expr {[lindex $rises 0] * 1e6}]] \
        [format %.2f [expr {([lindex $falls 0] - [lindex $rises 0]) * 1e9}]]
} -result {40 40 800.0010 250.00}

test ramp-edges-floor {with a floor of 0.1 V the undriven CLK gives an edge before 100 us} -body {
    lassign [start::ramp_edges {*}[case_table slowramp_whole.txt] 0.1] rises falls
    list [llength $rises] [expr {[lindex $rises 0] < 100e-6}]
} -result {41 1}

test ramp-edges-mismatch {a supply shorter than the clock fails} -body {
    start::ramp_edges {0.0 1e-9 2e-9} {0.0 1.8 0.0} {1.8 1.8} 0.6
} -returnCodes error -match glob -result *

# SLOW RAMP SCRIPT

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    start_test_[pid]]

# Runs the bench's script on a case table and returns its exit status and
# output.
proc slowramp {name} {
    file delete -force $::scratch
    file mkdir $::scratch
    if {$name ne ""} {
        file copy [file join $::here cases $name] [file join $::scratch slowramp.txt]
    }
    set status [catch {exec env SIGNOFF_DIR=$::scratch [info nameofexecutable] \
        [file join [file dirname $::here] benches slowramp.tcl] 2>@1} output]
    return [list $status $output]
}

test slowramp-whole {whole pulses give no runt} -body {
    slowramp slowramp_whole.txt
} -result {0 {first_edge_us = 800.001
first_high_ns = 250
shortest_pct = 100
runts = 0}}

test slowramp-short-first {a 180 ns first high pulse is the one runt} -body {
    slowramp slowramp_short_first.txt
} -result {0 {first_edge_us = 800.001
first_high_ns = 180
shortest_pct = 72
runts = 1}}

test slowramp-short-low {a 150 ns low pulse later on is found, the first high is whole} -body {
    slowramp slowramp_short_low.txt
} -result {0 {first_edge_us = 800.001
first_high_ns = 250
shortest_pct = 60
runts = 1}}

test slowramp-no-clk {a CLK that never starts fails} -body {
    slowramp slowramp_no_clk.txt
} -match glob -result {1 {*CLK never rises once the supply is above 0.6 V*}}

test slowramp-few {eight periods are too few} -body {
    slowramp slowramp_few.txt
} -match glob -result {1 {*too few pulses to judge runts (8 high, 7 low, need 16)*}}

test slowramp-stuck-high {a first pulse that never ends fails} -body {
    slowramp slowramp_stuck_high.txt
} -match glob -result {1 {*first CLK pulse never ends*}}

test slowramp-garbled {a garbled table fails} -body {
    slowramp slowramp_garbled.txt
} -match glob -result {1 {*fields, expected 3*}}

test slowramp-missing {a missing table fails} -body {
    slowramp ""
} -match glob -result {1 {*no such file*}}

file delete -force $scratch

cleanupTests
