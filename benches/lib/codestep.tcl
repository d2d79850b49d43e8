package require Tcl 8.6

namespace eval codestep {
    namespace export edges change summary
    variable settled 4      ;# periods averaged for a settled period
    variable share 0.8      ;# runt: a pulse under this share of the narrower half period
    variable agree 0.02     ;# %, two successive periods that agree
}

proc codestep::edges {table vdd} {
    set times [measure::column $table time]
    set clk [measure::column $table v(clk)]
    set level [expr {$vdd / 2.0}]
    return [list [measure::crossings $times $clk $level rise] \
        [measure::crossings $times $clk $level fall]]
}

proc codestep::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Average period and high and low widths of the whole periods that start
# at the rises given.
proc codestep::settled_widths {rises falls} {
    set periods {}
    set highs {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set fall [measure::first_after $falls $start]
        if {$fall eq "" || $fall >= $stop} {
            error "codestep: no falling edge in the settled period from $start"
        }
        lappend periods [expr {$stop - $start}]
        lappend highs [expr {$fall - $start}]
    }
    set period [mean $periods]
    set high [mean $highs]
    return [dict create period $period high $high low [expr {$period - $high}]]
}

# One code change at time AT, judged between FROM (the settled clock before
# it) and TO (the next change or the end of the run). Periods run from
# rise to rise, and the first one after the change is the one under way
# when it came. Every pulse that ends after the change and by TO is judged.
proc codestep::change {rises falls from at to} {
    variable settled
    variable share
    variable agree
    measure::require_numbers codestep [list $from $at $to]
    if {!($from < $at && $at < $to)} {
        error "codestep: the change at $at is not inside \[$from, $to\]"
    }

    set before [lmap time $rises {expr {$time >= $from && $time <= $at ? $time : [continue]}}]
    set after [lmap time $rises {expr {$time > $at && $time <= $to ? $time : [continue]}}]
    if {[llength $before] < $settled + 1} {
        error "codestep: [expr {max([llength $before] - 1, 0)}] whole periods before\
            the change at $at, need $settled"
    }
    if {[llength $after] < $settled + 2} {
        error "codestep: [llength $after] rises after the change at $at, need [expr {$settled + 2}]"
    }
    set old [settled_widths [lrange $before end-$settled end] $falls]
    set new [settled_widths [lrange $after end-$settled end] $falls]

    # PERIODS AFTER THE CHANGE
    set starts [list [lindex $before end] {*}$after]
    set periods {}
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        lappend periods [expr {$stop - $start}]
    }
    set newPeriod [dict get $new period]
    set deviations [lmap period $periods {expr {($period - $newPeriod) / $newPeriod * 100.0}}]
    set deviation [measure::worst $deviations]

    set settle ""
    for {set index 0} {$index < [llength $periods] - 1} {incr index} {
        lassign [lrange $periods $index $index+1] this next
        if {abs($next - $this) <= $agree / 100.0 * $this} {
            set settle [expr {$index + 1}]
            break
        }
    }
    if {$settle eq ""} {
        error "codestep: no two successive periods agree within $agree% in the\
            [llength $periods] periods after the change at $at"
    }

    # RUNTS
    set narrowest [tcl::mathfunc::min {*}[dict values [dict remove $old period]] \
        {*}[dict values [dict remove $new period]]]
    set pulses {}
    foreach {starts ends kind} [list $rises $falls high $falls $rises low] {
        foreach start $starts {
            set end [measure::first_after $ends $start]
            if {$end ne "" && $end > $at && $end <= $to} {
                lappend pulses [list $kind $start [expr {$end - $start}]]
            }
        }
    }
    set runts [lmap pulse $pulses {expr {[lindex $pulse 2] < $share * $narrowest ? $pulse : [continue]}}]
    set shortest [tcl::mathfunc::min {*}[lmap pulse $pulses {lindex $pulse 2}]]

    return [dict create old $old new $new periods $periods deviations $deviations \
        deviation_pct $deviation settle_periods $settle runts [llength $runts] \
        runt_pulses $runts shortest $shortest narrowest $narrowest]
}

# Worst over every change: runts add up, the largest deviation in either
# direction and the slowest settling are kept.
proc codestep::summary {results} {
    if {[llength $results] == 0} {
        error "codestep: no code changes to judge"
    }
    set runts 0
    set deviation 0.0
    set settle 0
    foreach result $results {
        incr runts [dict get $result runts]
        set deviation [expr {max($deviation, abs([dict get $result deviation_pct]))}]
        set settle [expr {max($settle, [dict get $result settle_periods])}]
    }
    return [dict create runts $runts deviation_pct $deviation settle_periods $settle]
}
