source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]

# CODE SEQUENCE
# All 64 codes run in one transient, stepping up every slot as the trim
# logic would drive them. Each slot holds six of the slowest periods: two
# to settle after the step, three to measure, one to spare.
set slot [expr {6 * $bench::slowest}]
set start $bench::settle
set edge 2e-9
set sources {}
for {set bit 0} {$bit < 6} {incr bit} {
    set points [list 0 $vdd]
    for {set code 1} {$code < 64} {incr code} {
        set time [expr {$start + $code * $slot}]
        set before [expr {(($code - 1) >> $bit) & 1 ? 0 : $vdd}]
        set after [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        if {$before != $after} {
            lappend points [format %.6g $time] $before [format %.6g [expr {$time + $edge}]] $after
        }
    }
    lappend sources "VCIN$bit CIN$bit 0 pwl($points)"
}
set stop [expr {$start + 64 * $slot}]

set deck [bench::macro_deck [file join $folder sweep.sp] "dauclockref sweep bench" code=0 [join $sources \n]]
set session [bench::open_session $deck]
set table [bench::transient $session [file join $folder sweep.txt] [list v(clk)] $stop]
spice::stop $session

# FREQUENCY PER CODE
set times [measure::column $table time]
set clk [measure::column $table v(clk)]
set freqs {}
for {set code 0} {$code < 64} {incr code} {
    set from [expr {$start + $code * $slot}]
    lassign [bench::slice $times $clk $from [expr {$from + $slot}]] window values
    set result [measure::clock $window $values [expr {$vdd / 2.0}] 2]
    lappend freqs [dict get $result freq]
    puts [format "code %2d  %.6f MHz" $code [expr {[dict get $result freq] / 1e6}]]
}

set steps [measure::steps $freqs]
proc step_pct {freqs code} {
    lassign [lrange $freqs $code $code+1] low high
    return [expr {abs($high - $low) / (($high + $low) / 2.0) * 100}]
}

# SLOPE AND INTERCEPT
# The half period is a + b units, with C0 counted in the units, so the
# intercept is what the oscillator adds beyond the array, in ns and in units.
set units {}
set halves {}
for {set code 0} {$code < 64} {incr code} {
    lappend units [expr {$bench::fixed + $code}]
    lappend halves [expr {0.5e9 / [lindex $freqs $code]}]
}
set fit [measure::line_fit $units $halves]
set slope [dict get $fit slope]
set intercept [dict get $fit intercept]

bench::figure slope_ns $slope
bench::figure intercept_ns $intercept
bench::figure intercept_units [expr {$intercept / $slope}]
bench::figure intercept_share_pct [expr {$intercept / [lindex $halves 0] * 100}]
bench::figure fmax_mhz [expr {[dict get $steps fmax] / 1e6}]
bench::figure fmin_mhz [expr {[dict get $steps fmin] / 1e6}]
bench::figure span_pct [dict get $steps span_pct]
bench::figure step_max_pct [dict get $steps step_max_pct]
bench::figure step_max_code [dict get $steps step_max_code] %d
bench::figure reversals [dict get $steps reversals] %d
bench::figure step_15_16_pct [step_pct $freqs 15]
bench::figure step_31_32_pct [step_pct $freqs 31]
