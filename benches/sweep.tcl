source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]

# SCHEMATIC CORE
# The models configuration judges the code range on the core's schematic,
# since the drawn core's wiring adds to the fixed capacitance and narrows
# the range (Extracted code range note). Its sweep lists the osc and
# cmarray schematics, and the wrapper over them is included here. Where the
# netlist already holds a dauclockref_core (a configuration that lists the
# extracted core), that one is swept.
set channel [open [bench::setting netlist]]
set netlist [read $channel]
close $channel
set includes {}
if {![regexp -nocase -line {^\.subckt\s+dauclockref_core\s} $netlist]} {
    set includes {spice/dauclockref_core.spice}
}

# SLOT LENGTHS
# Codes 0 and 63 run alone first. The half period is close to a line in
# the code, so each code's slot is sized from the line through those two
# periods: six periods with 10% to spare, two to settle after the step,
# three to measure, one to spare. Slots sized for the slowest code of the
# slowest corner took twice as long.
set deck [bench::macro_deck [file join $folder ends.sp] "dauclockref sweep bench, end codes" code=0 "" "" $includes]
set session [bench::open_session $deck]
set ends {}
foreach code {0 63} {
    bench::set_point $session $code $vdd
    set table [bench::transient $session [file join $folder end_$code.txt] [list v(clk)] [bench::stop_time]]
    lappend ends [dict get [bench::clock $table $bench::settle $vdd] period]
}
spice::stop $session
lassign $ends period0 period63
puts [format "end codes: period %.4f us at code 0, %.4f us at code 63" \
    [expr {$period0 * 1e6}] [expr {$period63 * 1e6}]]

set starts {}
set slots {}
set time $bench::settle
for {set code 0} {$code < 64} {incr code} {
    set slot [expr {6 * 1.1 * ($period0 + ($period63 - $period0) * $code / 63.0)}]
    lappend starts $time
    lappend slots $slot
    set time [expr {$time + $slot}]
}
set stop $time

# CODE SEQUENCE
# All 64 codes run in one transient, stepping up at the start of each
# slot as the trim logic would drive them.
set edge 2e-9
set sources {}
for {set bit 0} {$bit < 6} {incr bit} {
    set points [list 0 $vdd]
    for {set code 1} {$code < 64} {incr code} {
        set time [lindex $starts $code]
        set before [expr {(($code - 1) >> $bit) & 1 ? 0 : $vdd}]
        set after [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        if {$before != $after} {
            lappend points [format %.6g $time] $before [format %.6g [expr {$time + $edge}]] $after
        }
    }
    lappend sources "VCIN$bit CIN$bit 0 pwl($points)"
}

set deck [bench::macro_deck [file join $folder sweep.sp] "dauclockref sweep bench" code=0 [join $sources \n] "" $includes]
set session [bench::open_session $deck]
set table [bench::transient $session [file join $folder sweep.txt] [list v(clk)] $stop]
spice::stop $session

# FREQUENCY PER CODE
set times [measure::column $table time]
set clk [measure::column $table v(clk)]
set freqs {}
for {set code 0} {$code < 64} {incr code} {
    set from [lindex $starts $code]
    lassign [bench::slice $times $clk $from [expr {$from + [lindex $slots $code]}]] window values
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
