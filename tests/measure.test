package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib measure.tcl]
set cases [file join $here cases]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Trapezoidal clock from 0 to 1.8 V, one cycle per entry of periods.
# Every edge is a straight segment between samples, so interpolated
# crossings are exact and the high time at 0.9 V is duty * period.
proc square_wave {periods duty {edge 5e-9}} {
    set times {}
    set values {}
    set start 0.0
    foreach period $periods {
        set high [expr {$duty * $period}]
        foreach offset [list 0.0 $edge [expr {$high / 2}] $high \
                [expr {$high + $edge}] [expr {($high + $period) / 2}]] \
                value {0.0 1.8 1.8 1.8 0.0 0.0} {
            lappend times [expr {$start + $offset}]
            lappend values $value
        }
        set start [expr {$start + $period}]
    }
    return [list $times $values]
}

# READ_TABLE

test read_table-1.1 {wrdata file gives names and columns} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    list [dict get $table names] [lmap value [dict get $table v(ramp)] {
        expr {$value * 1.0}
    }]
} -result {{time v(ramp) v(clk)} {0.0 0.5 1.0 2.0}}

test read_table-1.2 {time column is kept as written} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    lindex [dict get $table time] end
} -result 4.00000000e-06

test read_table-2.1 {missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_table-2.2 {empty file fails} -body {
    measure::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test read_table-2.3 {header without data fails} -body {
    measure::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*header but no data}

test read_table-2.4 {short row fails} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2}

test read_table-2.5 {garbled number fails} -body {
    measure::read_table [file join $cases table_text_field.txt]
} -returnCodes error -match glob -result {*line 3: "5.0000000Oe-01" is not a number}

test read_table-2.6 {nan fails} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*line 3: "nan" is not a number}

test read_table-2.7 {repeated time fails} -body {
    measure::read_table [file join $cases table_time_repeat.txt]
} -returnCodes error -match glob -result {*line 4: time 2.00000000e-06 does not increase}

test read_table-2.8 {file without vector names fails} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test read_table-2.9 {one time column per vector fails} -body {
    measure::read_table [file join $cases table_two_scales.txt]
} -returnCodes error -match glob -result {*names "time" twice}

# COLUMN

test column-1.1 {column by name} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    lmap value [measure::column $table v(clk)] {expr {$value * 1.0}}
} -result {0.0 1.8 1.8 0.0}

test column-2.1 {absent column fails} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    measure::column $table v(out)
} -returnCodes error -result {column: no vector "v(out)" in the table}

# CROSSINGS

test crossings-1.1 {ramp crossing is interpolated} -body {
    set times [measure::crossings {0 1e-6 3e-6} {0 0.4 1.8} 0.9 rise]
    list [llength $times] [within [lindex $times 0] 1.7142857142857e-6 1e-18]
} -result {1 ok}

test crossings-1.2 {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 2 2 0 0}
    list [measure::crossings $times $values 0.5 rise] \
        [measure::crossings $times $values 0.5 fall]
} -result {0.25 2.75}

test crossings-1.3 {crossings of a file table} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    set times [measure::column $table time]
    list [within [measure::crossings $times [measure::column $table v(ramp)] \
            1.5 rise] 3e-6 1e-18] \
        [within [measure::crossings $times [measure::column $table v(clk)] \
            0.9 fall] 3e-6 1e-18]
} -result {ok ok}

test crossings-1.4 {no crossing gives an empty list} -body {
    measure::crossings {0 1 2} {0 0.2 0.1} 0.9 rise
} -result {}

test crossings-2.1 {unknown edge word fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test crossings-2.2 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times but 2 values}

# CLOCK

test clock-1.1 {2 MHz clock with 30% duty} -body {
    lassign [square_wave [lrepeat 10 500e-9] 0.3] times values
    set result [measure::clock $times $values 0.9]
    list [within [dict get $result freq] 2e6 2.0] \
        [within [dict get $result period] 500e-9 5e-16] \
        [within [dict get $result duty] 0.30 1e-9] \
        [dict get $result periods]
} -result {ok ok ok 8}

test clock-1.2 {inverted clock reads 70% duty} -body {
    lassign [square_wave [lrepeat 10 500e-9] 0.3] times values
    set inverted [lmap value $values {expr {1.8 - $value}}]
    set result [measure::clock $times $inverted 0.9]
    list [within [dict get $result duty] 0.70 1e-9] \
        [within [dict get $result freq] 2e6 2.0]
} -result {ok ok}

test clock-1.3 {first period is skipped by default} -body {
    lassign [square_wave {600e-9 500e-9 500e-9 500e-9 500e-9} 0.5] \
        times values
    list [within [dict get [measure::clock $times $values 0.9] freq] \
            2e6 2.0] \
        [within [dict get [measure::clock $times $values 0.9 0] period] \
            525e-9 5e-16]
} -result {ok ok}

test clock-1.4 {two whole periods are enough} -body {
    lassign [square_wave [lrepeat 3 500e-9] 0.5] times values
    dict get [measure::clock $times $values 0.9 0] periods
} -result 2

test clock-2.1 {too few periods after skipping fails} -body {
    lassign [square_wave [lrepeat 3 500e-9] 0.5] times values
    measure::clock $times $values 0.9
} -returnCodes error -match glob -result {*1 whole periods after skipping 1*}

test clock-2.2 {flat signal fails} -body {
    measure::clock {0 1e-6 2e-6} {0.0 0.1 0.0} 0.9
} -returnCodes error -match glob -result {*0 whole periods*}

test clock-2.3 {bad skip fails} -body {
    lassign [square_wave [lrepeat 5 500e-9] 0.5] times values
    measure::clock $times $values 0.9 -1
} -returnCodes error -match glob -result {*skip must be a whole number*}

# SWING

test swing-1.1 {swing inside a window} -body {
    measure::swing {0 1 2 3 4} {0.1 1.7 0.3 -0.2 1.9} 0.5 3
} -result 1.9

test swing-1.2 {window edges are inclusive} -body {
    measure::swing {0 1 2 3 4} {0.1 1.7 0.3 -0.2 1.9} 1 1
} -result 0.0

test swing-2.1 {window between samples fails} -body {
    measure::swing {0 1 2} {0 1 0} 1.2 1.8
} -returnCodes error -match glob -result {*no samples in*}

test swing-2.2 {reversed window fails} -body {
    measure::swing {0 1 2} {0 1 0} 2 0
} -returnCodes error -match glob -result {*no samples in*}

# SETTLED_LEVELS

# Clock with one level for each phase, in the order given, and a spike
# just after every edge that a peak-to-peak swing would count.
proc phase_clock {highs lows} {
    set times {}
    set values {}
    set start 0.0
    foreach high $highs low $lows {
        foreach offset {0 2 4 10 100 200 248 250 252 254 260 350 450 498} \
                value [list $low $high 2.4 $high $high $high $high $high \
                    $low -0.6 $low $low $low $low] {
            lappend times [expr {($start + $offset) * 1e-9}]
            lappend values $value
        }
        set start [expr {$start + 500}]
    }
    lappend times [expr {$start * 1e-9}] [expr {($start + 2) * 1e-9}]
    lappend values [lindex $lows end] [lindex $highs end]
    return [list $times $values]
}

test settled_levels-1.1 {ringing clock from a file gives its settled swing} -body {
    set table [measure::read_table [file join $cases clock_ringing.txt]]
    set result [measure::settled_levels [measure::column $table time] \
        [measure::column $table v(clk)] 0.9 0 2.01e-6]
    list [within [dict get $result high] 1.75 1e-9] \
        [within [dict get $result low] 0.05 1e-9] \
        [within [dict get $result swing] 1.70 1e-9]
} -result {ok ok ok}

test settled_levels-1.2 {lowest high phase is taken, in either order} -body {
    lassign [phase_clock {1.7 1.6 1.7} {0.1 0.1 0.1}] times values
    set first [dict get [measure::settled_levels $times $values 0.9 0 2e-6] high]
    lassign [phase_clock {1.6 1.7 1.7} {0.1 0.1 0.1}] times values
    set second [dict get [measure::settled_levels $times $values 0.9 0 2e-6] high]
    list [within $first 1.6 1e-9] [within $second 1.6 1e-9]
} -result {ok ok}

test settled_levels-1.3 {highest low phase is taken, in either order} -body {
    lassign [phase_clock {1.7 1.7 1.7} {0.1 0.3 0.1}] times values
    set first [dict get [measure::settled_levels $times $values 0.9 0 2e-6] low]
    lassign [phase_clock {1.7 1.7 1.7} {0.3 0.1 0.1}] times values
    set second [dict get [measure::settled_levels $times $values 0.9 0 2e-6] low]
    list [within $first 0.3 1e-9] [within $second 0.3 1e-9]
} -result {ok ok}

test settled_levels-1.4 {phases outside the window are left out} -body {
    lassign [phase_clock {1.2 1.7 1.7} {0.1 0.1 0.1}] times values
    within [dict get [measure::settled_levels $times $values 0.9 0.4e-6 2e-6] \
        swing] 1.6 1e-9
} -result ok

test settled_levels-2.1 {clock that stops after one pulse fails} -body {
    set table [measure::read_table [file join $cases clock_stuck.txt]]
    measure::settled_levels [measure::column $table time] \
        [measure::column $table v(clk)] 0.9 0 2e-6
} -returnCodes error -match glob -result {*no whole high and low phase*}

test settled_levels-2.2 {unequal lengths fail} -body {
    measure::settled_levels {0 1 2} {0 1} 0.5 0 2
} -returnCodes error -match glob -result {*3 times but 2 values}

test settled_levels-2.3 {garbled level fails} -body {
    lassign [phase_clock {1.7 1.7} {0.1 0.1}] times values
    measure::settled_levels $times $values 0.9x 0 1e-6
} -returnCodes error -match glob -result {*"0.9x" is not a finite number}

test settled_levels-2.4 {reversed window fails} -body {
    lassign [phase_clock {1.7 1.7} {0.1 0.1}] times values
    measure::settled_levels $times $values 0.9 1e-6 0
} -returnCodes error -match glob -result {*empty or reversed}

# AVERAGE

test average-1.1 {trapezoid over its full length} -body {
    within [measure::average {0 1 3 4} {0 2 2 0} 0 4] 1.5 1e-12
} -result ok

test average-1.2 {window ends are interpolated} -body {
    within [measure::average {0 1 3 4} {0 2 2 0} 0.5 3.5] [expr {5.5 / 3}] 1e-12
} -result ok

test average-1.3 {window inside one segment} -body {
    within [measure::average {0 4} {0 4} 1 2] 1.5 1e-12
} -result ok

test average-2.1 {reversed window fails} -body {
    measure::average {0 1 3 4} {0 2 2 0} 3 1
} -returnCodes error -match glob -result {*empty or reversed}

test average-2.2 {empty window fails} -body {
    measure::average {0 1 3 4} {0 2 2 0} 2 2
} -returnCodes error -match glob -result {*empty or reversed}

test average-2.3 {window past the trace fails} -body {
    measure::average {0 1 3 4} {0 2 2 0} 1 5
} -returnCodes error -match glob -result {*outside the trace}

# STEPS

# SETTLED_PERIOD

test settled_period-1.1 {periods creeping after a step settle at the first agreeing pair} -body {
    # periods 520.28, 497.46, 495.83, 495.70, 495.68 ns
    set rises {0 520.28 1017.74 1513.57 2009.27 2504.95}
    set result [measure::settled_period $rises 2e-4]
    list [within [dict get $result period] 495.68 1e-6] [dict get $result periods]
} -result {ok 5}

test settled_period-1.2 {a pair 0.03% apart is not settled} -body {
    measure::settled_period {0 500.0 1000.15} 2e-4
} -result {}

test settled_period-1.3 {the later period is returned, whichever is longer} -body {
    set longer [measure::settled_period {0 500.0 1000.09} 2e-4]
    set shorter [measure::settled_period {0 500.09 1000.09} 2e-4]
    list [within [dict get $longer period] 500.09 1e-6] \
        [within [dict get $shorter period] 500.0 1e-6]
} -result {ok ok}

test settled_period-1.4 {one period is never settled} -body {
    measure::settled_period {0 500.0} 2e-4
} -result {}

test settled_period-1.5 {edges out of order fail} -body {
    measure::settled_period {0 500.0 400.0} 2e-4
} -returnCodes error -match glob -result {settled_period: edge at 400.0 does not follow 500.0}

test settled_period-1.6 {a text edge fails} -body {
    measure::settled_period {0 x 1000} 2e-4
} -returnCodes error -match glob -result {settled_period:*}

test settled_period-1.7 {a zero or missing agreement fails} -body {
    list [catch {measure::settled_period {0 500 1000} 0}] \
        [catch {measure::settled_period {0 500 1000} ""}]
} -result {1 1}

test line_fit-1.1 {slope and intercept of an exact line} -body {
    set fit [measure::line_fit {0 1 2 3} {3 5 7 9}]
    list [within [dict get $fit slope] 2.0 1e-12] [within [dict get $fit intercept] 3.0 1e-12]
} -result {ok ok}

test line_fit-1.2 {falling line, points given in reverse order} -body {
    set fit [measure::line_fit {63 32 0} {-126.5 -64.5 -0.5}]
    list [within [dict get $fit slope] -2.0 1e-12] [within [dict get $fit intercept] -0.5 1e-12]
} -result {ok ok}

test line_fit-1.3 {unequal lists fail} -body {
    measure::line_fit {0 1 2} {1 2}
} -returnCodes error -match glob -result {line_fit: 3 x values*}

test line_fit-1.4 {a text value fails} -body {
    measure::line_fit {0 1 x} {1 2 3}
} -returnCodes error -match glob -result {*}

test line_fit-1.5 {one point fails} -body {
    measure::line_fit {1} {1}
} -returnCodes error -match glob -result {line_fit: need at least 2*}

test line_fit-1.6 {all x equal fails} -body {
    measure::line_fit {4 4 4} {1 2 3}
} -returnCodes error -result {line_fit: every x value is the same}

test steps-1.1 {largest step and span} -body {
    set result [measure::steps {2.5e6 2.48e6 2.4e6 2.39e6}]
    list [dict get $result step_max_code] \
        [within [dict get $result step_max_pct] [expr {8e4 / 2.44e6 * 100}] 1e-9] \
        [dict get $result reversals] \
        [dict get $result fmax] [dict get $result fmin] \
        [within [dict get $result span_pct] [expr {11e4 / 4.89e6 * 100}] 1e-9]
} -result {1 ok 0 2.5e6 2.39e6 ok}

test steps-1.2 {largest step found first in code order} -body {
    dict get [measure::steps {2.5e6 2.42e6 2.4e6 2.39e6}] step_max_code
} -result 0

test steps-1.3 {largest step found last in code order} -body {
    dict get [measure::steps {2.5e6 2.49e6 2.47e6 2.39e6}] step_max_code
} -result 2

test steps-1.4 {rising step counts as a reversal and sets the largest step} -body {
    set result [measure::steps {2.5e6 2.4e6 2.6e6 2.3e6}]
    list [dict get $result reversals] [dict get $result step_max_code]
} -result {1 2}

test steps-1.5 {equal neighbours count as a reversal} -body {
    dict get [measure::steps {2.5e6 2.4e6 2.4e6 2.3e6}] reversals
} -result 1

test steps-2.1 {one value fails} -body {
    measure::steps {2e6}
} -returnCodes error -match glob -result {*need at least 2*}

test steps-2.2 {non-number fails} -body {
    measure::steps {2.5e6 abc 2.3e6}
} -returnCodes error -match glob -result {*"abc" is not a finite number}

test steps-2.3 {zero frequency fails} -body {
    measure::steps {2.5e6 0 2.3e6}
} -returnCodes error -match glob -result {*not positive}

# WORST

test worst-1.1 {negative value is the worst} -body {
    measure::worst {0.4 -0.9 0.8}
} -result -0.9

test worst-1.2 {positive value is the worst} -body {
    measure::worst {-0.4 0.9 -0.8}
} -result 0.9

test worst-1.3 {single value} -body {
    measure::worst {-0.2}
} -result -0.2

test worst-2.1 {empty list fails} -body {
    measure::worst {}
} -returnCodes error -result {worst: no values}

test worst-2.2 {non-number fails} -body {
    measure::worst {0.1 x 0.3}
} -returnCodes error -match glob -result {*"x" is not a finite number}

# PERCENT_CHANGE

test percent_change-1.1 {rise from the reference} -body {
    within [measure::percent_change 2e6 2.02e6] 1.0 1e-9
} -result ok

test percent_change-1.2 {fall from the reference} -body {
    within [measure::percent_change 2.02e6 2e6] [expr {-100.0 / 101}] 1e-9
} -result ok

test percent_change-2.1 {zero reference fails} -body {
    measure::percent_change 0 1
} -returnCodes error -match glob -result {*reference value is zero}

test percent_change-2.2 {non-number fails} -body {
    measure::percent_change 2e6 {}
} -returnCodes error -match glob -result {*is not a finite number}

cleanupTests
