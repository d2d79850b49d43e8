source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set table [measure::read_table [file join $folder slowramp.txt]]
set times [measure::column $table time]
set clk [measure::column $table v(clk)]
set supply [measure::column $table v(vdd)]

# EDGES
# CLK is judged against half of the supply at each sample, since the
# supply is still rising when the clock starts. Below 0.6 V of supply no
# gate drives CLK, and it drifts across that level, so that part is left
# out.
set floor 0.6
set relative {}
foreach time $times value $clk level $supply {
    if {$level < $floor} {
        lappend relative -1.0
    } else {
        lappend relative [expr {$value - $level / 2.0}]
    }
}
set rises [measure::crossings $times $relative 0.0 rise]
set falls [measure::crossings $times $relative 0.0 fall]
if {[llength $rises] == 0} {
    error "slowramp: CLK never rises once the supply is above $floor V"
}

bench::figure first_edge_us [expr {[lindex $rises 0] * 1e6}]
bench::figure first_high_ns [expr {([measure::first_after $falls [lindex $rises 0]] - [lindex $rises 0]) * 1e9}]
bench::figure runts [start::runts $rises $falls 0.8] %d
