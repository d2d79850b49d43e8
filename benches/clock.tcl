source [file join [file dirname [info script]] lib bench.tcl]

# The macro is enabled at 0.2 us from cold, so the window opens once the
# bias, VBP and the array have settled (24 us covers every corner).
set folder [bench::setting dir]
set vdd [bench::setting vdd]
set table [measure::read_table [file join $folder clock.txt]]
set times [measure::column $table time]
set result [bench::clock $table 24e-6 $vdd]
set from [dict get $result from]
set to [dict get $result to]

# SWING AND w
# w is the replica's drop over n*VT, with n*VT read from the bias as the
# drop across Rm over ln(32).
set clk [measure::column $table v(clk)]
set levels [measure::settled_levels $times $clk [expr {$vdd / 2.0}] $from $to]
set supply [measure::average $times [measure::column $table v(vdd)] $from $to]
set drop [expr {$supply - [measure::average $times [measure::column $table v(xdut.xreplica.rd)] $from $to]}]
set thermal [expr {[measure::average $times [measure::column $table v(xdut.xbias.nr)] $from $to] / log(32)}]
set da [measure::column $table v(xdut.da)]

# SWITCHING TIME
# Estimated as the 90 to 10% fall of the drain DA over its full swing,
# averaged over the falling edges in the window. The rise is no use here,
# since it starts from the slow recovery after the flip.
lassign [bench::slice $times $da $from $to] window drain
set low [tcl::mathfunc::min {*}$drain]
set high [tcl::mathfunc::max {*}$drain]
set nineties [measure::crossings $window $drain [expr {$low + 0.9 * ($high - $low)}] fall]
set tens [measure::crossings $window $drain [expr {$low + 0.1 * ($high - $low)}] fall]
set total 0.0
set count 0
foreach ninety $nineties {
    set ten [measure::first_after $tens $ninety]
    if {$ten ne ""} {
        set total [expr {$total + $ten - $ninety}]
        incr count
    }
}
if {$count == 0} {
    error "clock: no complete drain edge in the window"
}

bench::figure freq_mhz [expr {[dict get $result freq] / 1e6}]
bench::figure swing_pct [expr {[dict get $levels swing] / $vdd * 100}]
bench::figure duty_pct [expr {[dict get $result duty] * 100}]
bench::figure drain_swing_mv [expr {[measure::swing $times $da $from $to] * 1e3}]
bench::figure w [expr {$drop / $thermal}]
bench::figure tsw_ns [expr {$total / $count * 1e9}]
bench::figure bias_start_na [expr {[dict get $result bias_start] * 1e9}]
bench::figure bias_end_na [expr {[dict get $result bias_end] * 1e9}]
