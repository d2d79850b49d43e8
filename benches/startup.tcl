source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set table [measure::read_table [file join $folder startup.txt]]
set times [measure::column $table time]
set clk [measure::column $table v(clk)]
set current [measure::column $table $bench::bias]
set level [expr {$vdd / 2.0}]
set rises [measure::crossings $times $clk $level rise]
set falls [measure::crossings $times $clk $level fall]

# FIRST START, supply ramp at 0 us, EN low again at 40 us
# The bias diode's current stands for the tail current, which copies it
# inside the core and is no longer a device of its own once extracted.
set final [measure::average $times $current 35e-6 40e-6]
set bias [start::settled $times $current $final 0.05 40e-6]
set late [lmap time $rises {expr {$time > 30e-6 && $time < 40e-6 ? $time : [continue]}}]
set period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
set edge [start::first_valid $rises $period 0.05 40e-6]

# ENABLE TOGGLES
# EN is low from 40 to 43 us, high for 0.5 us, low again, then high from
# 45 us. CLK must be low at the end of each low stretch, and no pulse may
# be a runt.
set stuck 0
foreach probe {42.9e-6 44.9e-6} {
    if {[measure::value_at $times $clk $probe] > 0.1 * $vdd} {
        incr stuck
    }
}
set restart [start::first_valid [lmap time $rises {expr {$time > 45e-6 ? $time : [continue]}}] $period 0.05 75e-6]

bench::figure bias_us [expr {$bias * 1e6}]
bench::figure edge_us [expr {$edge * 1e6}]
bench::figure period_ns [expr {$period * 1e9}]
bench::figure reenable_us [expr {($restart - 45e-6) * 1e6}]
bench::figure runts [start::runts $rises $falls 0.8] %d
bench::figure stuck_high $stuck %d
