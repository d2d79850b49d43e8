package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib measure.tcl]
source [file join [file dirname $here] benches lib codestep.tcl]
set cases [file join $here cases]

# CASE codestep_step.txt
# CLK from 0 to 1.8 V with 1 ns edges. Eight periods of 500 ns (200 ns
# high), then a change at 4.15 us, 50 ns into a high pulse that is cut to
# 100 ns. The periods that follow are 500, 750, 640, 610, 601, 600.1 ns and
# then 600 ns (240 ns high). A second change at 12.82111 us, 220 ns into a
# high pulse, cuts the low pulse after it to 120 ns; the periods are then
# 360, 520, 505, 500.05 ns and 500 ns (200 ns high).

set changeA 4.15e-6
set changeB 12.82111e-6
set end 19.48615e-6

proc step_edges {} {
    lassign [codestep::edges [measure::read_table [file join $::cases codestep_step.txt]] 1.8] rises falls
    return [list $rises $falls]
}

proc ns {value} {
    format %.2f [expr {$value * 1e9}]
}

# EDGES

test edges-counts {every pulse of the case gives one rise and one fall} -body {
    lassign [step_edges] rises falls
    list [llength $rises] [llength $falls] [ns [lindex $rises 0]] [ns [lindex $falls 0]]
} -result {36 36 100.50 300.50}

test edges-garbled {a field that is no number fails} -body {
    codestep::edges [measure::read_table [file join $cases codestep_garbled.txt]] 1.8
} -returnCodes error -match glob -result {*is not a number*}

test edges-no-clk {a table without v(clk) fails} -body {
    codestep::edges [measure::read_table [file join $cases codestep_no_clk.txt]] 1.8
} -returnCodes error -match glob -result {*no vector "v(clk)"*}

test edges-missing {a missing table fails} -body {
    codestep::edges [measure::read_table [file join $cases codestep_none.txt]] 1.8
} -returnCodes error -match glob -result {*no such file*}

# ONE CHANGE

test change-a-settled {settled periods and widths before and after, high and low apart} -body {
    lassign [step_edges] rises falls
    set result [codestep::change $rises $falls 0 $changeA $changeB]
    set old [dict get $result old]
    set new [dict get $result new]
    list [ns [dict get $old period]] [ns [dict get $old high]] [ns [dict get $old low]] \
        [ns [dict get $new period]] [ns [dict get $new high]] [ns [dict get $new low]]
} -result {500.00 200.00 300.00 600.00 240.00 360.00}

test change-a-periods {the period under way at the change comes first} -body {
    lassign [step_edges] rises falls
    set result [codestep::change $rises $falls 0 $changeA $changeB]
    lmap period [lrange [dict get $result periods] 0 6] {ns $period}
} -result {500.00 750.00 640.00 610.00 601.00 600.10 600.00}

test change-a-figures {a cut high pulse, +25% worst, settled from the sixth period} -body {
    lassign [step_edges] rises falls
    set result [codestep::change $rises $falls 0 $changeA $changeB]
    list [dict get $result runts] [lindex [dict get $result runt_pulses] 0 0] \
        [ns [lindex [dict get $result runt_pulses] 0 2]] \
        [format %.3f [dict get $result deviation_pct]] [dict get $result settle_periods]
} -result {1 high 100.00 25.000 6}

test change-b-figures {a cut low pulse, -28% worst, settled from the fourth period} -body {
    lassign [step_edges] rises falls
    set from [expr {($changeA + $changeB) / 2}]
    set result [codestep::change $rises $falls $from $changeB $end]
    list [dict get $result runts] [lindex [dict get $result runt_pulses] 0 0] \
        [ns [lindex [dict get $result runt_pulses] 0 2]] \
        [format %.3f [dict get $result deviation_pct]] [dict get $result settle_periods] \
        [ns [dict get $result narrowest]]
} -result {1 low 120.00 -28.000 4 200.00}

test change-outside {a change outside its window fails} -body {
    lassign [step_edges] rises falls
    codestep::change $rises $falls $changeB $changeA $end
} -returnCodes error -match glob -result {*is not inside*}

test change-too-few-after {a window that ends soon after the change fails} -body {
    lassign [step_edges] rises falls
    codestep::change $rises $falls 0 $changeA [expr {$changeA + 2e-6}]
} -returnCodes error -match glob -result {*rises after the change*}

test change-too-few-before {a window that starts just before the change fails} -body {
    lassign [step_edges] rises falls
    codestep::change $rises $falls [expr {$changeA - 1e-6}] $changeA $changeB
} -returnCodes error -match glob -result {*whole periods before*}

test change-never-settles {periods that keep moving by 1% fail} -body {
    set rises {0.0}
    for {set index 1} {$index < 20} {incr index} {
        lappend rises [expr {[lindex $rises end] + 500e-9 * (1 + 0.01 * ($index % 2))}]
    }
    set falls [lmap rise $rises {expr {$rise + 200e-9}}]
    codestep::change $rises $falls 0 3.1e-6 [lindex $rises end]
} -returnCodes error -match glob -result {*no two successive periods agree*}

# SUMMARY

test summary-orders {runts add up, the worst deviation and settling win in either order} -body {
    lassign [step_edges] rises falls
    set first [codestep::change $rises $falls 0 $changeA $changeB]
    set second [codestep::change $rises $falls [expr {($changeA + $changeB) / 2}] $changeB $end]
    lmap order [list [list $first $second] [list $second $first]] {
        set summary [codestep::summary $order]
        list [dict get $summary runts] [format %.3f [dict get $summary deviation_pct]] \
            [dict get $summary settle_periods]
    }
} -result {{2 28.000 6} {2 28.000 6}}

test summary-empty {no changes cannot be judged} -body {
    codestep::summary {}
} -returnCodes error -match glob -result {*no code changes*}

cleanupTests
