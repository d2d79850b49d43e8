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

proc trim::search {command target {bits 6}} {
    if {![is_frequency $target]} {
        error "search: target \"$target\" is not a positive frequency"
    }
    if {![string is integer -strict $bits] || $bits < 1} {
        error "search: bits must be a positive whole number, not \"$bits\""
    }
    set cache [dict create]
    set measured {}

    # SUCCESSIVE APPROXIMATION
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[measure_code $command $trial cache measured] >= $target} {
            set code $trial
        }
    }

    # NEARER NEIGHBOUR
    set best $code
    set bestError [expr {abs([measure_code $command $code cache measured] \
        - $target)}]
    set upper [expr {$code + 1}]
    if {$upper < (1 << $bits)} {
        set upperError [expr {abs([measure_code $command $upper cache \
            measured] - $target)}]
        if {$upperError < $bestError} {
            set best $upper
        }
    }

    return [dict create code $best freq [dict get $cache $best] \
        measured $measured]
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
