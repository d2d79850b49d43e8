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

cleanupTests
