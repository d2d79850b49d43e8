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

# Pulses shorter than share of their kind's median: high pulses run from
# a rise to the next fall, low pulses from a fall to the next rise.
proc start::runts {rises falls share} {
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
    if {[llength $highs] < 3 || [llength $lows] < 3} {
        error "start: too few pulses to judge runts"
    }
    set count 0
    foreach pulses [list $highs $lows] {
        set median [lindex [lsort -real $pulses] [expr {[llength $pulses] / 2}]]
        foreach pulse $pulses {
            if {$pulse < $share * $median} {
                incr count
            }
        }
    }
    return $count
}
