source [file join [file dirname [info script]] lib bench.tcl]

# The second ramp starts at 1031 us. The clock must be valid again, with
# its period within 5% of the one before the dip.
set folder [bench::setting dir]
set vdd [bench::setting vdd]
set table [measure::read_table [file join $folder restart.txt]]
set times [measure::column $table time]
set rises [measure::crossings $times [measure::column $table v(clk)] [expr {$vdd / 2.0}] rise]

set before [lmap time $rises {expr {$time > 20e-6 && $time < 30e-6 ? $time : [continue]}}]
if {[llength $before] < 3} {
    error "restart: no clock before the dip"
}
set period [expr {([lindex $before end] - [lindex $before 0]) / ([llength $before] - 1)}]
set after [lmap time $rises {expr {$time > 1031e-6 ? $time : [continue]}}]
set edge [start::first_valid $after $period 0.05 1100e-6]

bench::figure period_ns [expr {$period * 1e9}]
bench::figure edge_us [expr {($edge - 1031e-6) * 1e6}]
