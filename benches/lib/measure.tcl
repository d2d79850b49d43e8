package require Tcl 8.6

namespace eval measure {
    namespace export read_table column crossings clock swing \
        settled_levels average steps worst percent_change
}

# CHECKS

proc measure::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN passes the string check, and any arithmetic on it raises an error
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc measure::require_numbers {what values} {
    foreach value $values {
        if {![is_number $value]} {
            error "$what: \"$value\" is not a finite number"
        }
    }
}

proc measure::require_trace {times values} {
    if {[llength $times] != [llength $values]} {
        error "trace has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "trace has fewer than 2 samples"
    }
}

# TABLES

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no such file \"$path\""
    }
    set channel [open $path r]
    try {
        set lines [split [read $channel] \n]
    } finally {
        close $channel
    }

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} {
            lappend rows $number [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $rows] == 0} {
        error "read_table: \"$path\" is empty"
    }
    if {[llength $rows] == 2} {
        error "read_table: \"$path\" has a header but no data"
    }

    # Without wr_vecnames the first line is data, and without
    # wr_singlescale every vector brings its own time column.
    set names [lindex $rows 1]
    if {[is_number [lindex $names 0]]} {
        error "read_table: \"$path\" has no header line of vector names"
    }
    set columns {}
    foreach name $names {
        if {$name eq "names" || [dict exists $columns $name]} {
            error "read_table: \"$path\" names \"$name\" twice"
        }
        dict set columns $name {}
    }

    set width [llength $names]
    set previous -Inf
    foreach {number fields} [lrange $rows 2 end] {
        if {[llength $fields] != $width} {
            error "read_table: $path line $number has [llength $fields]\
                fields, expected $width"
        }
        foreach name $names field $fields {
            if {![is_number $field]} {
                error "read_table: $path line $number: \"$field\" is not\
                    a number"
            }
            dict lappend columns $name $field
        }
        set time [lindex $fields 0]
        if {$time <= $previous} {
            error "read_table: $path line $number: [lindex $names 0]\
                $time does not increase"
        }
        set previous $time
    }

    return [dict merge [dict create names $names] $columns]
}

proc measure::column {table name} {
    if {![dict exists $table names] || $name ni [dict get $table names]} {
        error "column: no vector \"$name\" in the table"
    }
    return [dict get $table $name]
}

# EDGES

proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, not \"$edge\""
    }
    require_trace $times $values
    require_numbers crossings [list $level]

    set found {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        # A sample exactly on the level counts as high, so a flat touch
        # gives a rise and a fall rather than one of them alone.
        if {$edge eq "rise"} {
            set hit [expr {$value0 < $level && $value1 >= $level}]
        } else {
            set hit [expr {$value0 >= $level && $value1 < $level}]
        }
        if {$hit} {
            lappend found [expr {$time0 + ($level - $value0) \
                * ($time1 - $time0) / ($value1 - $value0)}]
        }
        set time0 $time1
        set value0 $value1
    }
    return $found
}

proc measure::clock {times values level {skip 1}} {
    if {![string is integer -strict $skip] || $skip < 0} {
        error "clock: skip must be a whole number, not \"$skip\""
    }
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]

    set used [lrange $rises $skip end]
    set count [expr {[llength $used] - 1}]
    if {$count < 2} {
        error "clock: [expr {max($count, 0)}] whole periods after skipping\
            $skip, need 2"
    }

    set high 0.0
    foreach start [lrange $used 0 end-1] stop [lrange $used 1 end] {
        set fall [first_after $falls $start]
        if {$fall eq "" || $fall >= $stop} {
            error "clock: no falling edge in the period starting at $start"
        }
        set high [expr {$high + $fall - $start}]
    }

    set span [expr {[lindex $used end] - [lindex $used 0]}]
    set period [expr {$span / $count}]
    return [dict create freq [expr {1.0 / $period}] period $period \
        duty [expr {$high / $span}] periods $count]
}

proc measure::first_after {times limit} {
    foreach time $times {
        if {$time > $limit} {
            return $time
        }
    }
    return ""
}

# WINDOWS

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the trace"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    lassign [lrange $times $index $index+1] time0 time1
    lassign [lrange $values $index $index+1] value0 value1
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) \
        / ($time1 - $time0)}]
}

proc measure::swing {times values from to} {
    require_trace $times $values
    require_numbers swing [list $from $to]
    set window {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend window $value
        }
    }
    if {[llength $window] == 0} {
        error "swing: no samples in \[$from, $to\]"
    }
    set high [tcl::mathfunc::max {*}$window]
    set low [tcl::mathfunc::min {*}$window]
    return [expr {$high - $low}]
}

# Settled levels of a clock between from and to. Each whole phase between
# two crossings of level is judged by the median of its samples from half
# to nine tenths of its width, ends interpolated, so that neither edge nor
# its ringing counts. The lowest high phase and the highest low phase are
# returned.
proc measure::settled_levels {times values level from to} {
    require_trace $times $values
    require_numbers settled_levels [list $level $from $to]
    if {$from >= $to} {
        error "settled_levels: window \[$from, $to\] is empty or reversed"
    }

    set edges {}
    foreach edge {rise fall} {
        foreach time [crossings $times $values $level $edge] {
            if {$time >= $from && $time <= $to} {
                lappend edges [list $time $edge]
            }
        }
    }
    set edges [lsort -real -index 0 $edges]

    set highs {}
    set lows {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lassign $first start edge
        set stop [lindex $second 0]
        set begin [expr {$start + 0.5 * ($stop - $start)}]
        set end [expr {$start + 0.9 * ($stop - $start)}]
        set window [list [value_at $times $values $begin] \
            [value_at $times $values $end]]
        foreach time $times value $values {
            if {$time > $begin && $time < $end} {
                lappend window $value
            }
        }
        if {$edge eq "rise"} {
            lappend highs [median $window]
        } else {
            lappend lows [median $window]
        }
    }
    if {[llength $highs] == 0 || [llength $lows] == 0} {
        error "settled_levels: no whole high and low phase in \[$from, $to\]"
    }

    set high [tcl::mathfunc::min {*}$highs]
    set low [tcl::mathfunc::max {*}$lows]
    return [dict create high $high low $low swing [expr {$high - $low}]]
}

proc measure::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc measure::average {times values from to} {
    require_trace $times $values
    require_numbers average [list $from $to]
    if {$from >= $to} {
        error "average: window \[$from, $to\] is empty or reversed"
    }

    set time0 $from
    set value0 [value_at $times $values $from]
    set area 0.0
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set area [expr {$area + ($time - $time0) * ($value + $value0) / 2.0}]
            set time0 $time
            set value0 $value
        }
    }
    set value [value_at $times $values $to]
    set area [expr {$area + ($to - $time0) * ($value + $value0) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# CODE SWEEPS

proc measure::steps {freqs} {
    if {[llength $freqs] < 2} {
        error "steps: need at least 2 frequencies, got [llength $freqs]"
    }
    require_numbers steps $freqs
    foreach freq $freqs {
        if {$freq <= 0} {
            error "steps: frequency $freq is not positive"
        }
    }

    set stepMax -1.0
    set reversals 0
    for {set code 0} {$code < [llength $freqs] - 1} {incr code} {
        lassign [lrange $freqs $code $code+1] this next
        set step [expr {abs($next - $this) / (($next + $this) / 2.0) * 100.0}]
        if {$step > $stepMax} {
            set stepMax $step
            set stepCode $code
        }
        if {$next >= $this} {
            incr reversals
        }
    }

    set fmax [tcl::mathfunc::max {*}$freqs]
    set fmin [tcl::mathfunc::min {*}$freqs]
    return [dict create step_max_pct $stepMax step_max_code $stepCode \
        reversals $reversals fmax $fmax fmin $fmin \
        span_pct [expr {($fmax - $fmin) / ($fmax + $fmin) * 100.0}]]
}

# Least-squares line through the points, as a dict of slope and
# intercept. The sweep fits the half period against the units switched in.
proc measure::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "line_fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "line_fit: need at least 2 points, got [llength $xs]"
    }
    require_numbers line_fit $xs
    require_numbers line_fit $ys
    set count [llength $xs]
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
    }
    if {$sxx == 0} {
        error "line_fit: every x value is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$meanY - $slope * $meanX}]]
}

# FIGURES

proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    require_numbers worst $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::percent_change {a b} {
    require_numbers percent_change [list $a $b]
    if {$a == 0} {
        error "percent_change: reference value is zero"
    }
    return [expr {($b - $a) / double($a) * 100.0}]
}

# SETTLED PERIOD
# Rising edges from the first one after a code step. The period counts as
# settled once two successive periods agree within AGREE (a fraction);
# the later of the two is returned with the number of whole periods seen.
# An empty string means not settled yet.
proc measure::settled_period {rises agree} {
    require_numbers settled_period $rises
    if {![is_number $agree] || $agree <= 0} {
        error "settled_period: agreement \"$agree\" is not a positive fraction"
    }
    set periods {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        if {$later <= $earlier} {
            error "settled_period: edge at $later does not follow $earlier"
        }
        lappend periods [expr {$later - $earlier}]
    }
    if {[llength $periods] < 2} {
        return ""
    }
    set last [lindex $periods end]
    if {abs($last - [lindex $periods end-1]) > $agree * $last} {
        return ""
    }
    return [dict create period $last periods [llength $periods]]
}
