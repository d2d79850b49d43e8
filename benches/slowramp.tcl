source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set table [measure::read_table [file join $folder slowramp.txt]]
set times [measure::column $table time]
set clk [measure::column $table v(clk)]
set supply [measure::column $table v(vdd)]

# EDGES
# The deck halts some 20 periods after the first edge, so fewer than 16
# whole pulses of a kind means CLK stopped or ran slow.
set floor 0.6
lassign [start::ramp_edges $times $clk $supply $floor] rises falls
if {[llength $rises] == 0} {
    error "slowramp: CLK never rises once the supply is above $floor V"
}
set first [lindex $rises 0]
set firstFall [measure::first_after $falls $first]
if {$firstFall eq ""} {
    error "slowramp: the first CLK pulse never ends"
}

bench::figure first_edge_us [expr {$first * 1e6}]
bench::figure first_high_ns [expr {($firstFall - $first) * 1e9}]
bench::figure shortest_pct [expr {[start::shortest $rises $falls 16] * 100}]
bench::figure runts [start::runts $rises $falls 0.8 16] %d
