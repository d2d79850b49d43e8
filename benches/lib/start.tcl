package require Tcl 8.6

namespace eval start {}

# Time from the supply ramp until a current stays within a band of its
# final value: the last sample outside the band, searched up to limit.
proc start::settled {times values final band limit} {
    set last [lindex $times 0]
    foreach time $times value $values {
        if {$time > $limit} {
            break
        }
        if {abs($value - $final) > $band * abs($final)} {
            set last $time
        }
    }
    return $last
}

# The first rising edge from which every period up to limit lies within
# band of the final period. Fails if the clock never gets there.
proc start::first_valid {rises final band limit} {
    set valid ""
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        if {$stop > $limit} {
            break
        }
        if {abs(($stop - $start) - $final) > $band * $final} {
            set valid ""
        } elseif {$valid eq ""} {
            set valid $start
        }
    }
    if {$valid eq ""} {
        error "start: no valid clock before $limit"
    }
    return $valid
}

# Edges of a clock whose supply is still rising, taken where CLK crosses
# half of the supply at each sample. Below floor no gate drives CLK, and it
# drifts across that level, so that part is left out.
proc start::ramp_edges {times clk supply floor} {
    measure::require_trace $times $clk
    measure::require_trace $times $supply
    set relative {}
    foreach value $clk level $supply {
        if {$level < $floor} {
            lappend relative -1.0
        } else {
            lappend relative [expr {$value - $level / 2.0}]
        }
    }
    return [list [measure::crossings $times $relative 0.0 rise] \
        [measure::crossings $times $relative 0.0 fall]]
}

# High pulses run from a rise to the next fall, low pulses from a fall to
# the next rise. Fails with fewer than least whole pulses of either kind.
proc start::pulses {rises falls {least 3}} {
    set highs {}
    set lows {}
    foreach rise $rises {
        set fall [measure::first_after $falls $rise]
        if {$fall ne ""} {
            lappend highs [expr {$fall - $rise}]
        }
    }
    foreach fall $falls {
        set rise [measure::first_after $rises $fall]
        if {$rise ne ""} {
            lappend lows [expr {$rise - $fall}]
        }
    }
    if {[llength $highs] < $least || [llength $lows] < $least} {
        error "start: too few pulses to judge runts ([llength $highs] high,\
            [llength $lows] low, need $least)"
    }
    return [list $highs $lows]
}

# Pulses shorter than share of their kind's median.
proc start::runts {rises falls share {least 3}} {
    set count 0
    foreach pulses [pulses $rises $falls $least] {
        set median [measure::median $pulses]
        foreach pulse $pulses {
            if {$pulse < $share * $median} {
                incr count
            }
        }
    }
    return $count
}

# The shortest pulse of either kind, as a share of its kind's median.
proc start::shortest {rises falls {least 3}} {
    set shares {}
    foreach pulses [pulses $rises $falls $least] {
        lappend shares [expr {[tcl::mathfunc::min {*}$pulses] / [measure::median $pulses]}]
    }
    return [tcl::mathfunc::min {*}$shares]
}
