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

# CODE SEQUENCE
# All 64 codes in one transient from the operating point, stepping up as
# the trim logic would drive them. Each code is read once two successive
# periods agree, and its first guess of the period comes from the last
# code's by the period law.
set deck [bench::macro_deck [file join $folder sweep.sp] "dauclockref sweep bench" code=0 "" "" $includes]
set session [bench::open_session $deck]
spice::do $session "save v(clk)"
set freqs {}
for {set code 0} {$code < 64} {incr code} {
    if {$code == 0} {
        set result [bench::first_code $session $code $vdd 0.5e-6]
    } else {
        set estimate [expr {$period * ($bench::offset + $code) / ($bench::offset + $code - 1)}]
        set result [bench::step_code $session $code $vdd $estimate]
    }
    set period [dict get $result period]
    lappend freqs [dict get $result freq]
    puts [format "code %2d  %.6f MHz  after %d periods" $code \
        [expr {[dict get $result freq] / 1e6}] [dict get $result periods]]
}
spice::stop $session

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
