package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib trim.tcl]

# HELPERS

# Linear table, 2.6 MHz at code 0 falling 20 kHz a code to 1.34 MHz at
# code 63. Every value is an exact double, so ties are real ties.
proc linear_freq {code} {
    lappend ::calls $code
    expr {2.6e6 - 20e3 * $code}
}

# Falling table with uneven steps.
proc curved_freq {code} {
    lappend ::calls $code
    expr {2.6e6 / (1.0 + 0.015 * $code + 1e-4 * $code * $code)}
}

proc table_freq {table code} {
    lappend ::calls $code
    lindex $table $code
}

proc nearest_code {command target codes} {
    set best 0
    for {set code 0} {$code < $codes} {incr code} {
        set error [expr {abs([{*}$command $code] - $target)}]
        if {$code == 0 || $error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    return $best
}

proc search_summary {command target {bits 6}} {
    set ::calls {}
    set result [trim::search $command $target $bits]
    list [dict get $result code] [dict get $result freq] [llength $::calls]
}

# SEARCH


# A rough reading 0.3% high, logged apart from the real ones.
proc rough_freq {command code} {
    lappend ::roughCalls $code
    expr {[{*}$command $code] * 1.003}
}

test search-2.1 {a rough middle code only guides: the result is the nearest code} -body {
    set results {}
    foreach target {2.0e6 1.83e6 2.23e6 1.95e6} {
        set ::calls {}
        set ::roughCalls {}
        set result [trim::search curved_freq $target 6 82 [list rough_freq curved_freq]]
        set ::calls {}
        lappend results [expr {[dict get $result code] == [nearest_code curved_freq $target 64]}]
    }
    set results
} -result {1 1 1 1}

test search-2.2 {a rough reading is never the result, even where it is the nearest} -body {
    set ::calls {}
    set ::roughCalls {}
    # code 32 of the linear table is exactly 1.96 MHz
    set result [trim::search linear_freq 1.96e6 6 82 [list rough_freq linear_freq]]
    list [dict get $result code] [dict get $result freq] [lsearch -all $::calls 32] $::roughCalls
} -result {32 1960000.0 {0 1} 32}

test search-2.3 {a failing rough reading fails the search} -body {
    trim::search linear_freq 2.0e6 6 82 [list error "no clock"]
} -returnCodes error -match glob -result {search: measuring code 32 failed: no clock}
test search-1.1 {target on a code} -body {
    search_summary linear_freq 2.0e6
} -result {30 2000000.0 3}

test search-1.2 {target above code 0} -body {
    search_summary linear_freq 3.0e6
} -result {0 2600000.0 2}

test search-1.3 {target below code 63} -body {
    search_summary linear_freq 1.0e6
} -result {63 1340000.0 2}

test search-1.4 {nearer neighbour is the code above the search result} -body {
    search_summary linear_freq 2.006e6
} -result {30 2000000.0 3}

test search-1.5 {nearer neighbour is the search result itself} -body {
    search_summary linear_freq 2.014e6
} -result {29 2020000.0 3}

test search-1.6 {tie between neighbours keeps the lower code} -body {
    search_summary linear_freq 2.01e6
} -result {29 2020000.0 3}

test search-1.7 {measurements in order: middle code, prediction, the neighbour above} -body {
    dict get [trim::search linear_freq 2.0e6] measured
} -result {{32 1960000.0} {30 2000000.0} {31 1980000.0}}

test search-1.8 {every target on an uneven table finds the nearest code} -body {
    set misses {}
    for {set target 1.2e6} {$target < 2.8e6} {set target [expr {$target + 7e3}]} {
        set ::calls {}
        set code [dict get [trim::search curved_freq $target] code]
        set distinct [llength [lsort -unique $::calls]]
        if {$distinct != [llength $::calls] || $distinct > 5} {
            lappend misses "$target measured $::calls"
        }
        set best [nearest_code curved_freq $target 64]
        if {$code != $best} {
            lappend misses "$target gave $code, nearest $best"
        }
    }
    set misses
} -result {}

test search-1.9 {three bits} -body {
    search_summary {table_freq {9 8 7 6 5 4 3 2}} 4.4 3
} -result {5 4 3}

test search-1.10 {nearest by a hair, upper and lower} -body {
    list [dict get [trim::search {table_freq {9 8 7 6 5 4 3 2}} 4.49 3] code] \
        [dict get [trim::search {table_freq {9 8 7 6 5 4 3 2}} 4.51 3] code]
} -result {5 4}

# Half period on the law b (offset + code), as the oscillator gives it,
# for an oscillator with less and with more fixed capacitance than the
# search's first guess assumes.
proc law_freq {offset code} {
    lappend ::calls $code
    expr {1.0 / (2 * 3.2e-9 * ($offset + $code))}
}

test search-1.11 {law tables: nearest code in at most four runs} -body {
    set misses {}
    foreach offset {40 60 110} {
        for {set target 1.0e6} {$target < 4.0e6} {set target [expr {$target + 3e3}]} {
            set ::calls {}
            set code [dict get [trim::search [list law_freq $offset] $target] code]
            set best [nearest_code [list law_freq $offset] $target 64]
            if {$code != $best} {
                lappend misses "offset $offset, $target gave $code, nearest $best"
            }
        }
    }
    set misses
} -result {}

test search-1.12 {law tables: runs per search} -body {
    set worst 0
    foreach offset {40 60 110} {
        for {set target 1.0e6} {$target < 4.0e6} {set target [expr {$target + 3e3}]} {
            set ::calls {}
            trim::search [list law_freq $offset] $target
            set worst [expr {max($worst, [llength $::calls])}]
        }
    }
    set worst
} -result 4

test search-1.13 {a table that rises where it should fall ends on a code of the range} -body {
    set code [dict get [trim::search {table_freq {2 3 4 5 6 7 8 9}} 5.5 3] code]
    expr {$code >= 0 && $code <= 7}
} -result 1

test search-1.14 {prediction beyond either end is held inside the range} -body {
    list [dict get [trim::search [list law_freq 82] 9e6] code] \
        [dict get [trim::search [list law_freq 82] 0.5e6] code]
} -result {0 63}

test search-2.1 {failing measurement fails the search} -body {
    trim::search {error "no oscillation"} 2e6
} -returnCodes error -result {search: measuring code 32 failed: no oscillation}

test search-2.2 {non-number from the measurement fails} -body {
    trim::search {table_freq {abc}} 2e6 1
} -returnCodes error -match glob -result {*code 1 gave "", not a positive frequency}

test search-2.3 {text from the measurement fails} -body {
    trim::search {table_freq {2e6 fast}} 2e6 1
} -returnCodes error -match glob -result {*code 1 gave "fast", not a positive frequency}

test search-2.4 {non-number target fails} -body {
    trim::search linear_freq 2MHz
} -returnCodes error -match glob -result {*target "2MHz"*}

test search-2.5 {non-number offset fails} -body {
    trim::search linear_freq 2e6 6 lots
} -returnCodes error -match glob -result {*offset must be a number of units*}

# ERROR_PCT

test error_pct-1.1 {fast clock gives a positive error} -body {
    trim::error_pct 2.02e6 2e6
} -result 1.0

test error_pct-1.2 {slow clock gives a negative error} -body {
    trim::error_pct 1.98e6 2e6
} -result -1.0

test error_pct-2.1 {zero target fails} -body {
    trim::error_pct 2e6 0
} -returnCodes error -match glob -result {*target is zero}

test error_pct-2.2 {non-number fails} -body {
    trim::error_pct {} 2e6
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
