package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib measure.tcl]
source [file join [file dirname $here] benches lib model.tcl]
set cases [file join $here cases]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# A law with a heavy bit 0 and a light bit 5, so that a fit that assumed
# binary weights would be seen.
proc known_params {{leak 0.0} {bend 0.0}} {
    return [dict create slope_ns 2.5 bend_ns $bend intercept_ns 100.0 c0_units 44.0 \
        weight0_units 1.1 weight1_units 2.0 weight2_units 4.0 weight3_units 8.0 \
        weight4_units 16.0 weight5_units 31.7 leak_per_unit $leak]
}

proc halves_of {params codes} {
    set halves [dict create]
    foreach code $codes {
        dict set halves $code [model::half_period $params $code]
    }
    return $halves
}

# HALF_PERIOD

test half_period-1.1 {code 0 and code 63 of a known law} -body {
    set params [known_params]
    list [within [model::half_period $params 0] [expr {2.5 * 44 + 100}] 1e-9] \
        [within [model::half_period $params 63] [expr {2.5 * (44 + 62.8) + 100}] 1e-9]
} -result {ok ok}

test half_period-1.3 {the bend takes the square of the units} -body {
    set params [known_params 0.0 -0.002]
    within [model::half_period $params 63] [expr {2.5 * 106.8 - 0.002 * 106.8 ** 2 + 100}] 1e-9
} -result ok

test half_period-1.2 {each off unit stretches the half period by the leak} -body {
    set params [known_params 1e-4]
    within [model::half_period $params 0] [expr {(2.5 * 44 + 100) * (1 + 1e-4 * 62.8)}] 1e-9
} -result ok

# FIT

# The array of the known law with a unit cell of 8 fF.
proc capacitances_of {params} {
    set caps [dict create]
    foreach code {0 1 2 4 8 16 32 63} {
        set units [dict get $params c0_units]
        for {set bit 0} {$bit < 6} {incr bit} {
            if {($code >> $bit) & 1} {
                set units [expr {$units + [dict get $params weight${bit}_units]}]
            }
        }
        dict set caps $code [expr {$units * 8e-15}]
    }
    return $caps
}

test fit-1.1 {C0, weights, slope and intercept come back from the array and three codes} -body {
    set truth [known_params]
    set fit [model::fit [halves_of $truth {0 31 63}] [capacitances_of $truth] 0.0]
    # The mean unit of the array is 62.8/63 of a true unit.
    set scale [expr {62.8 / 63}]
    list [within [dict get $fit c0_units] [expr {44 / $scale}] 1e-9] \
        [within [dict get $fit weight0_units] [expr {1.1 / $scale}] 1e-9] \
        [within [dict get $fit weight5_units] [expr {31.7 / $scale}] 1e-9] \
        [within [dict get $fit slope_ns] [expr {2.5 * $scale}] 1e-9] \
        [within [dict get $fit bend_ns] 0.0 1e-12] \
        [within [dict get $fit intercept_ns] 100.0 1e-7] \
        [within [dict get $fit unit_ff] [expr {8 * $scale}] 1e-9]
} -result {ok ok ok ok ok ok ok}

test fit-1.2 {a bent law is met at every code, the bend found with its sign} -body {
    set truth [known_params 0.0 -0.004]
    set fit [model::fit [halves_of $truth {0 31 63}] [capacitances_of $truth] 0.0]
    set worst 0.0
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {abs([model::half_period $fit $code] / [model::half_period $truth $code] - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    set scale [expr {62.8 / 63}]
    list [expr {$worst < 1e-10}] [within [dict get $fit bend_ns] [expr {-0.004 * $scale * $scale}] 1e-12]
} -result {1 ok}

test fit-1.3 {leakage is taken out before the law is fitted} -body {
    set truth [known_params 2e-4]
    set fit [model::fit [halves_of $truth {0 31 63}] [capacitances_of $truth] 2e-4]
    # The fitted units are 63/62.8 of the true ones, so the same leak per
    # unit stretches by 0.3% more in all: 2e-6 of the half period.
    list [within [model::half_period $fit 47] [model::half_period $truth 47] 0.002] \
        [within [model::half_period $fit 0] [model::half_period $truth 0] 1e-9] \
        [within [model::half_period $fit 63] [model::half_period $truth 63] 1e-9]
} -result {ok ok ok}

test fit-1.4 {a missing code fails} -body {
    set truth [known_params]
    list [catch {model::fit [halves_of $truth {0 63}] [capacitances_of $truth] 0.0} first] $first \
        [catch {model::fit [halves_of $truth {0 31 63}] [dict remove [capacitances_of $truth] 32] 0.0} second] $second
} -result {1 {model fit: no half period at code 31} 1 {model fit: no array capacitance at code 32}}

test fit-1.5 {a negative or text value fails} -body {
    set truth [known_params]
    set halves [halves_of $truth {0 31 63}]
    set caps [capacitances_of $truth]
    list [catch {model::fit [dict replace $halves 0 -3.0] $caps 0.0}] \
        [catch {model::fit $halves [dict replace $caps 8 nan] 0.0}] \
        [catch {model::fit $halves $caps x}]
} -result {1 1 1}

test fit-1.6 {half periods or capacitances that fall with the code fail} -body {
    set truth [known_params]
    set halves [halves_of $truth {0 31 63}]
    set caps [capacitances_of $truth]
    set fallingHalves [dict create 0 [dict get $halves 63] 31 [dict get $halves 31] 63 [dict get $halves 0]]
    set fallingCaps [dict replace $caps 0 [dict get $caps 63] 63 [dict get $caps 0]]
    list [catch {model::fit $fallingHalves $caps 0.0} first] $first \
        [catch {model::fit $halves $fallingCaps 0.0} second] $second
} -result {1 {model fit: the half period does not grow over the code range} 1 {model fit: the array's capacitance does not grow from code 0 to 63}}

# LEAK_PER_UNIT

test leak-1.1 {2 Ioff over I, shared over 63 units, either sign of current} -body {
    list [within [model::leak_per_unit 126e-12 250e-9] [expr {2 * 126e-12 / 250e-9 / 63}] 1e-15] \
        [within [model::leak_per_unit -126e-12 250e-9] [expr {2 * 126e-12 / 250e-9 / 63}] 1e-15]
} -result {ok ok}

test leak-1.2 {a zero tail current or a text value fails} -body {
    list [catch {model::leak_per_unit 1e-12 0}] [catch {model::leak_per_unit x 250e-9}]
} -result {1 1}

# COMPARE

test compare-1.1 {worst error keeps its sign whichever comes first} -body {
    set sweep {2.2e6 2.1e6 2.0e6 1.9e6}
    set first [model::compare {2.211e6 2.1e6 1.984e6 1.9e6} $sweep 2e6]
    set second [model::compare {2.189e6 2.1e6 2.016e6 1.9e6} $sweep 2e6]
    list [within [dict get $first worst_pct] -0.8 1e-9] [dict get $first worst_code] \
        [within [dict get $second worst_pct] 0.8 1e-9] [dict get $second worst_code]
} -result {ok 2 ok 2}

test compare-1.2 {the best code is the transistors' nearest, not the model's} -body {
    set result [model::compare {2.05e6 1.99e6 1.95e6} {2.02e6 2.003e6 1.97e6} 2e6]
    list [dict get $result best_code] [within [dict get $result best_error_pct] \
        [expr {(1.99 / 2.003 - 1) * 100}] 1e-9]
} -result {1 ok}

test compare-1.3 {lists of unequal length fail} -body {
    model::compare {2e6 1.9e6} {2e6} 2e6
} -returnCodes error -match glob -result {model compare: 2 model codes against 1*}

test compare-1.4 {a zero frequency fails} -body {
    model::compare {2e6 0} {2e6 1.9e6} 2e6
} -returnCodes error -match glob -result {*"0" is not a positive frequency}

# CROSSING

# Frequencies of a straight law f = TOP - STEP code, by code.
proc line_freqs {top step {codes ""}} {
    if {$codes eq ""} {
        for {set code 0} {$code < 64} {incr code} {
            lappend codes $code
        }
    }
    set freqs [dict create]
    foreach code $codes {
        dict set freqs $code [expr {$top - $step * $code}]
    }
    return $freqs
}

test crossing-1.1 {the bracketing codes and a neighbour each side, the nearest above the target} -body {
    # codes 31 and 32 give 2.004 and 1.988 MHz
    set result [model::crossing [line_freqs 2.5e6 0.016e6] 2e6]
    list [dict get $result best] [dict get $result codes] [dict get $result missing] [dict get $result doubt]
} -result {31 {30 31 32 33} {} {}}

test crossing-1.2 {the nearest below the target keeps the same window} -body {
    set result [model::crossing [line_freqs 2.5e6 0.016e6] 1.99e6]
    list [dict get $result best] [dict get $result codes]
} -result {32 {30 31 32 33}}

test crossing-1.3 {a window from a model five codes off walks to the crossing} -body {
    set truth [line_freqs 2.5e6 0.016e6]
    set model [line_freqs [expr {2.5e6 - 5 * 0.016e6}] 0.016e6]
    set codes [dict get [model::crossing $model 2e6] codes]
    set read [dict create]
    while {[llength $codes] > 0} {
        foreach code $codes {
            dict set read $code [dict get $truth $code]
        }
        set result [model::crossing $read 2e6]
        set codes [dict get $result missing]
    }
    list [dict get $result best] [lsort -integer [dict keys $read]]
} -result {31 {25 26 27 28 29 30 31 32 33}}

test crossing-1.4 {a part slower than the target at code 0, or faster at code 63} -body {
    set slow [model::crossing [line_freqs 1.98e6 0.01e6 {0 1 2}] 2e6]
    set fast [model::crossing [line_freqs 2.7e6 0.01e6 {61 62 63}] 2e6]
    list [dict get $slow best] [dict get $slow codes] [dict get $slow missing] \
        [dict get $fast best] [dict get $fast codes] [dict get $fast missing]
} -result {0 {0 1} {} 63 {62 63} {}}

test crossing-1.5 {a window whose frequencies do not fall with the code leaves a doubt} -body {
    set freqs [line_freqs 2.5e6 0.016e6]
    dict set freqs 32 2.005e6
    set result [model::crossing $freqs 2e6]
    list [dict get $result best] [dict get $result doubt]
} -result {31 {code 32 is not slower than code 31}}

test crossing-1.6 {no codes, a text or zero frequency, or a code out of range fails} -body {
    list [catch {model::crossing {} 2e6} first] $first \
        [catch {model::crossing {3 x} 2e6}] [catch {model::crossing {3 0.0} 2e6}] \
        [catch {model::crossing {64 2e6} 2e6} last] $last
} -result {1 {model crossing: no codes} 1 1 1 {model crossing: "64" is not a code}}

# SEARCH_STEP

test search_step-1.1 {a search that ends with done counts its distance, either side} -body {
    list [model::search_step {code 19 done 1 fail 0} 19 2.003e6 2e6] \
        [model::search_step {code 19 done 1 fail 0} 20 1.995e6 2e6] \
        [model::search_step {code 22 done 1 fail 0} 19 2.003e6 2e6] \
        [model::search_step {code 16 done 1 fail 0} 19 2.003e6 2e6]
} -result {0 1 3 3}

test search_step-1.2 {a search without done, where a code lies within 1%, is a miss at any code} -body {
    list [model::search_step {code 0 done 0 fail 1} 0 2.006e6 2e6] \
        [model::search_step {code 5 done 0 fail 1} 5 1.985e6 2e6] \
        [model::search_step {code 0 done 0 fail 1} 0 2.0195e6 2e6] \
        [model::search_step {code 19 done 1 fail 1} 19 2.0e6 2e6]
} -result {64 64 64 64}

test search_step-1.3 {a search that gives up where no code lies within 1% is right} -body {
    list [model::search_step {code 0 done 0 fail 1} 0 2.03e6 2e6] \
        [model::search_step {code 0 done 0 fail 1} 63 1.97e6 2e6] \
        [model::search_step {code 0 done 0 fail 1} 0 2.0205e6 2e6]
} -result {0 0 0}

test search_step-1.4 {a missing flag, a text code, a code out of range or a zero frequency fails} -body {
    list [catch {model::search_step {code 0 fail 1} 0 2e6 2e6} first] $first \
        [catch {model::search_step {code x done 1 fail 0} 0 2e6 2e6}] \
        [catch {model::search_step {code 0 done 1 fail 0} 64 2e6 2e6}] \
        [catch {model::search_step {code 0 done 1 fail 0} 0 0 2e6}]
} -result {1 {model search step: the search has no whole number for done} 1 1 1}

test search_step-1.5 {a stuck search read from the bench's output} -body {
    set search [model::read_part [read_case model_search_stuck.txt] fitted]
    list [model::search_step $search 0 2.006e6 2e6] [model::search_step $search 0 2.03e6 2e6]
} -result {64 0}

test search_step-1.6 {a finished search read from the bench's output} -body {
    set search [model::read_part [read_case model_search_done.txt] fitted]
    list [model::search_step $search 46 2.004e6 2e6] [model::search_step $search 47 2.002e6 2e6] \
        [model::search_step $search 43 2.01e6 2e6]
} -result {1 2 2}

# ROWS_SERVED

test rows_served-1.1 {the corner's own point, the at point and other names} -body {
    list [model::rows_served build/signoff/dauclockref/spec/model/tt tt] \
        [model::rows_served build/signoff/dauclockref/spec/model/tt_temp_27_vdd_1.8 tt] \
        [model::rows_served spec/model/ss_cold_temp_27_vdd_1.8 ss_cold] \
        [model::rows_served spec/model/ff_hot_temp_-40_vdd_1.62 ff_hot] \
        [model::rows_served spec/model/ss_cold tt] \
        [model::rows_served spec/model/tt_sample_3 tt] \
        [model::rows_served spec/model/tt_temp_27_cload_1p tt]
} -result {agreement search search search {agreement search} {agreement search} {agreement search}}

# READ_CODES

test read_codes-1.1 {64 codes in MHz come back in Hz} -body {
    set freqs [model::read_codes [read_case model_codes_good.txt]]
    list [llength $freqs] [within [lindex $freqs 0] 2.615062762e6 1e-3] \
        [within [lindex $freqs 63] 1.473839351e6 1e-3]
} -result {64 ok ok}

test read_codes-1.2 {a missing done line fails} -body {
    model::read_codes [read_case model_codes_no_done.txt]
} -returnCodes error -match glob -result {model codes: 63 lines and no done line}

test read_codes-1.3 {a code out of order fails} -body {
    model::read_codes "code 0 freq_mhz 2.6\ncode 2 freq_mhz 2.5\ndone"
} -returnCodes error -result {model codes: code 2 where 1 was due}

test read_codes-1.4 {a garbled line fails} -body {
    model::read_codes "code 0 freq_mhz 2.6\nwarning: something\ndone"
} -returnCodes error -result {model codes: cannot read "warning: something"}

test read_codes-1.6 {fewer than 64 codes fail} -body {
    model::read_codes "code 0 freq_mhz 2.6\ncode 1 freq_mhz 2.5\ndone"
} -returnCodes error -result {model codes: 2 codes, not 64}

test read_codes-1.5 {an empty output fails} -body {
    model::read_codes ""
} -returnCodes error -match glob -result {model codes: 0 lines and no done line}

# READ_PART

test read_part-1.1 {the named part's code and flags} -body {
    set text "part other code 3 count 1000 freq_mhz 1.9 error_pct -5 done 1 fail 1\npart fitted code 19 count 1024 freq_mhz 2.0001 error_pct 0.005 done 1 fail 0\n"
    set part [model::read_part $text fitted]
    list [dict get $part code] [dict get $part done] [dict get $part fail]
} -result {19 1 0}

test read_part-1.2 {a missing part fails} -body {
    model::read_part "part other code 3 count 1000 freq_mhz 1.9 error_pct -5 done 1 fail 1" fitted
} -returnCodes error -result {model search: no result for part fitted}

test read_part-1.3 {a part reported twice fails} -body {
    set line "part fitted code 19 count 1024 freq_mhz 2.0 error_pct 0 done 1 fail 0"
    model::read_part "$line\n$line" fitted
} -returnCodes error -result {model search: part fitted reported twice}

test read_part-1.4 {a code that is not a whole number fails} -body {
    model::read_part "part fitted code x count 1024 freq_mhz 2.0 error_pct 0 done 1 fail 0" fitted
} -returnCodes error -match glob -result {*not a whole number}

# DRIFT_FIT

# Parameter sets at the five drift points, built from a known drift.
proc drift_points {} {
    set base [known_params 0.0 -0.002]
    set points [dict create]
    foreach key {{27 1.8} {-40 1.8} {85 1.8} {27 1.62} {27 1.98}} {
        lassign $key temp vdd
        set dt [expr {$temp - 27}]
        set dv [expr {$vdd - 1.8}]
        set ramp [expr {(1 - 3e-4 * $dt + 2e-6 * $dt * $dt) * (1 + 0.01 * $dv)}]
        set fixed [expr {(1 + 5e-4 * $dt) * (1 - 0.02 * $dv)}]
        set params $base
        dict set params slope_ns [expr {[dict get $base slope_ns] * $ramp}]
        dict set params bend_ns [expr {[dict get $base bend_ns] * $ramp}]
        dict set params intercept_ns [expr {[dict get $base intercept_ns] * $fixed}]
        dict set points $key $params
    }
    return $points
}

test drift_fit-1.1 {coefficients of a known drift come back, with their signs} -body {
    set fit [model::drift_fit [drift_points]]
    list [within [dict get $fit slope_tc1] -3e-4 1e-12] [within [dict get $fit slope_tc2] 2e-6 1e-12] \
        [within [dict get $fit slope_kv] 0.01 1e-12] [within [dict get $fit intercept_tc1] 5e-4 1e-12] \
        [within [dict get $fit intercept_tc2] 0.0 1e-12] [within [dict get $fit intercept_kv] -0.02 1e-12]
} -result {ok ok ok ok ok ok}

test drift_fit-1.2 {the drifted half period meets a fitted point} -body {
    set points [drift_points]
    set fit [model::drift_fit $points]
    within [model::half_period_at $fit 31 -40 1.8] [model::half_period [dict get $points {-40 1.8}] 31] 1e-9
} -result ok

test drift_fit-1.3 {a missing point fails} -body {
    model::drift_fit [dict remove [drift_points] {85 1.8}]
} -returnCodes error -result {model drift: no fitted parameters at 85 C and 1.8 V}

# READ_GRID

test read_grid-1.1 {points in Hz, negative temperatures too} -body {
    set points [model::read_grid "grid -40 1.62 2.0949\ngrid 85 1.98 1.9\ndone"]
    list [llength $points] [lindex $points 0 0] [within [lindex $points 1 2] 1.9e6 1e-3]
} -result {2 -40 ok}

test read_grid-1.2 {a missing done or a garbled line fails} -body {
    list [catch {model::read_grid "grid 27 1.8 2.0"}] [catch {model::read_grid "grid 27 1.8 x\ndone"}] \
        [catch {model::read_grid ""}]
} -result {1 1 1}

# SPREAD

test spread_parts-1.1 {the same seed gives the same parts, within the corners' span} -body {
    set typical [known_params]
    set slow [dict replace $typical slope_ns 3.0]
    set fast [dict replace $typical slope_ns 2.0]
    set first [model::spread_parts $typical $slow $fast 200 7 0.0]
    set second [model::spread_parts $typical $slow $fast 200 7 0.0]
    set slopes [lmap line $first {lindex $line 1}]
    list [expr {$first eq $second}] [llength $first] [llength [lindex $first 0]] \
        [expr {[tcl::mathfunc::min {*}$slopes] >= 2.0 && [tcl::mathfunc::max {*}$slopes] <= 3.0}] \
        [expr {[tcl::mathfunc::min {*}$slopes] < 2.3 && [tcl::mathfunc::max {*}$slopes] > 2.7}]
} -result {1 200 12 1 1}

test spread_parts-1.3 {a fixed position puts every part at that corner} -body {
    set typical [known_params]
    set slow [dict replace $typical slope_ns 3.0]
    set fast [dict replace $typical slope_ns 2.0]
    set slopes [lmap line [model::spread_parts $typical $slow $fast 20 5 0.0 -1.0] {lindex $line 1}]
    lsort -unique $slopes
} -result 3

test spread_parts-1.2 {mismatch spreads the slope by about its sigma} -body {
    set typical [known_params]
    set slopes [lmap line [model::spread_parts $typical $typical $typical 2000 3 0.05] {lindex $line 1}]
    set mean [expr {[tcl::mathop::+ {*}$slopes] / 2000.0}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap x $slopes {expr {($x - $mean) ** 2}}]] / 2000.0) / 2.5}]
    list [within $mean 2.5 0.01] [within $sigma 0.05 0.005]
} -result {ok ok}

test spread_summary-1.1 {parts outside the limit, failed parts and the worst error with its sign} -body {
    set text "part a code 3 count 1020 freq_mhz 1.99 error_pct -0.40 done 1 fail 0
part b code 0 count 1011 freq_mhz 1.97 error_pct -1.30 done 0 fail 1
part c code 63 count 1036 freq_mhz 2.02 error_pct 1.10 done 1 fail 0"
    set summary [model::spread_summary $text 1.0]
    list [dict get $summary parts] [dict get $summary outside] [dict get $summary failed] \
        [dict get $summary flagged_outside] [dict get $summary worst_pct]
} -result {3 2 1 1 -1.30}

test spread_summary-1.2 {a garbled part line or no parts fails} -body {
    list [catch {model::spread_summary "part a code 3 count x" 1.0}] [catch {model::spread_summary "" 1.0}]
} -result {1 1}

cleanupTests
