package require Tcl 8.6

namespace eval trim {
    namespace export search error_pct
}

proc trim::is_frequency {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value > 0 && $value < Inf}} valid]} {
        return 0
    }
    return $valid
}

# NEAREST CODE
# The half period is close to a line in the code, b (offset + code), where
# offset is C0 and the oscillator's own capacitance in units of one code.
# The search measures the middle code, lets that law predict the next code,
# then lets the line through the two measured codes nearest the target
# predict again, until a prediction lands on a code already measured. It
# then walks to the two neighbours that bracket the target and keeps the
# nearer (the lower one on a tie). On a falling table that is the nearest
# code, in three to five runs where a binary search with its neighbour
# takes seven. The offset only sets how good the first guess is.
# With ROUGH, the middle code is read by that command instead, and its
# frequency serves the first prediction only: it is neither kept nor
# compared, so a code read roughly is read again if the search needs it.
proc trim::search {command target {bits 6} {offset 82} {rough ""}} {
    if {![is_frequency $target]} {
        error "search: target \"$target\" is not a positive frequency"
    }
    if {![string is integer -strict $bits] || $bits < 1} {
        error "search: bits must be a positive whole number, not \"$bits\""
    }
    if {![string is double -strict $offset] || $offset < 0} {
        error "search: offset must be a number of units, not \"$offset\""
    }
    set last [expr {(1 << $bits) - 1}]
    set cache [dict create]
    set measured {}

    # PREDICTION
    set code [expr {1 << ($bits - 1)}]
    if {$rough eq ""} {
        set freq [measure_code $command $code cache measured]
    } else {
        set roughCache [dict create]
        set freq [measure_code $rough $code roughCache measured]
    }
    set next [clamp [expr {($offset + $code) * $freq / $target - $offset}] $last]
    for {set round 0} {$round < $bits && ![dict exists $cache $next]} {incr round} {
        measure_code $command $next cache measured
        if {[dict size $cache] < 2} {
            break
        }
        lassign [nearest_two $cache $target] low high
        set periodLow [expr {1.0 / [dict get $cache $low]}]
        set periodHigh [expr {1.0 / [dict get $cache $high]}]
        if {$periodHigh == $periodLow} {
            break
        }
        set next [clamp [expr {$low + (1.0 / $target - $periodLow) \
            * ($high - $low) / ($periodHigh - $periodLow)}] $last]
    }

    # BRACKET
    set code [lindex [nearest_two $cache $target] 0]
    if {[dict get $cache $code] >= $target} {
        while {$code < $last
               && [measure_code $command [expr {$code + 1}] cache measured] >= $target} {
            incr code
        }
        set lower $code
    } else {
        while {$code > 0
               && [measure_code $command [expr {$code - 1}] cache measured] < $target} {
            incr code -1
        }
        set lower [expr {max($code - 1, 0)}]
    }
    set best $lower
    set upper [expr {$lower + 1}]
    if {$upper <= $last && [dict exists $cache $upper]} {
        set lowerError [expr {abs([dict get $cache $lower] - $target)}]
        set upperError [expr {abs([dict get $cache $upper] - $target)}]
        if {$upperError < $lowerError} {
            set best $upper
        }
    }

    return [dict create code $best freq [dict get $cache $best] \
        measured $measured]
}

# A predicted code, rounded and held inside the range.
proc trim::clamp {value last} {
    return [expr {min(max(round($value), 0), $last)}]
}

# The two measured codes whose frequencies are nearest the target, nearest
# first. With one code measured, both are that code.
proc trim::nearest_two {cache target} {
    set ranked {}
    dict for {code freq} $cache {
        lappend ranked [list $code [expr {abs($freq - $target)}]]
    }
    set ranked [lsort -real -index 1 [lsort -integer -index 0 $ranked]]
    set first [lindex $ranked 0 0]
    set second [lindex $ranked end 0]
    if {[llength $ranked] > 1} {
        set second [lindex $ranked 1 0]
    }
    return [list $first $second]
}

proc trim::measure_code {command code cacheName measuredName} {
    upvar 1 $cacheName cache $measuredName measured
    if {[dict exists $cache $code]} {
        return [dict get $cache $code]
    }
    if {[catch {{*}$command $code} freq options]} {
        return -code error -errorinfo [dict get $options -errorinfo] \
            "search: measuring code $code failed: $freq"
    }
    if {![is_frequency $freq]} {
        error "search: code $code gave \"$freq\", not a positive frequency"
    }
    dict set cache $code $freq
    lappend measured [list $code $freq]
    return $freq
}

proc trim::error_pct {freq target} {
    foreach value [list $freq $target] {
        if {![string is double -strict $value]} {
            error "error_pct: \"$value\" is not a number"
        }
    }
    if {$target == 0} {
        error "error_pct: target is zero"
    }
    return [expr {($freq - $target) / double($target) * 100.0}]
}
