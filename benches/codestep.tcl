source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib codestep.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set sequence {31 32 31 0 63 0}
set slotPeriods 20
set edge 2e-9

# END CODES
# Each slot is sized from the line through the periods of codes 0 and 63,
# as in the sweep.
set deck [bench::macro_deck [file join $folder ends.sp] "dauclockref code step bench, end codes" code=0]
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

proc estimate {code} {
    global period0 period63
    return [expr {$period0 + ($period63 - $period0) * $code / 63.0}]
}

# CODE SEQUENCE
# The first code runs for the settling time and eight periods, and every
# code after a change for twenty periods with 10% to spare, so that the
# last four of a slot are settled.
set changes {}
set time [expr {$bench::settle + 8 * 1.1 * [estimate [lindex $sequence 0]]}]
foreach code [lrange $sequence 1 end] {
    lappend changes $time
    set time [expr {$time + $slotPeriods * 1.1 * [estimate $code]}]
}
set stop $time

set sources {}
for {set bit 0} {$bit < 6} {incr bit} {
    set level [expr {([lindex $sequence 0] >> $bit) & 1 ? 0 : $vdd}]
    set points [list 0 $level]
    foreach code [lrange $sequence 1 end] at $changes {
        set next [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        if {$next != $level} {
            lappend points [format %.6g $at] $level [format %.6g [expr {$at + $edge}]] $next
        }
        set level $next
    }
    lappend sources "VCIN$bit CIN$bit 0 pwl($points)"
}

set vectors [list v(clk) $bench::bias]
set deck [bench::macro_deck [file join $folder codestep.sp] "dauclockref code step bench" \
    code=[lindex $sequence 0] [join $sources \n]]
set session [bench::open_session $deck]
set table [bench::transient $session [file join $folder codestep.txt] $vectors $stop]
spice::stop $session

# CHANGES
# Each change is judged from the middle of the slot before it, whose
# second half is settled, up to the next change.
lassign [codestep::edges $table $vdd] rises falls
set results {}
set from $bench::settle
foreach before [lrange $sequence 0 end-1] after [lrange $sequence 1 end] \
        at $changes to [list {*}[lrange $changes 1 end] $stop] {
    set result [codestep::change $rises $falls $from $at $to]
    lappend results $result
    set old [dict get $result old]
    set new [dict get $result new]
    puts [format "change %2d to %2d at %.3f us: period %.2f to %.2f ns, high %.2f to %.2f ns,\
        low %.2f to %.2f ns" $before $after [expr {$at * 1e6}] \
        [expr {[dict get $old period] * 1e9}] [expr {[dict get $new period] * 1e9}] \
        [expr {[dict get $old high] * 1e9}] [expr {[dict get $new high] * 1e9}] \
        [expr {[dict get $old low] * 1e9}] [expr {[dict get $new low] * 1e9}]]
    puts [format "  periods after it (ns): %s" [join [lmap period [dict get $result periods] {
        format %.2f [expr {$period * 1e9}]}]]]
    puts [format "  worst period %+.3f%% of the new one, settled after %d periods,\
        shortest pulse %.2f ns against %.2f ns, %d runts" \
        [dict get $result deviation_pct] [dict get $result settle_periods] \
        [expr {[dict get $result shortest] * 1e9}] \
        [expr {$codestep::share * [dict get $result narrowest] * 1e9}] [dict get $result runts]]
    foreach runt [dict get $result runt_pulses] {
        lassign $runt kind start width
        puts [format "  runt: %s pulse of %.2f ns from %.3f us" $kind [expr {$width * 1e9}] [expr {$start * 1e6}]]
    }
    set from [expr {$at + 0.5 * ($to - $at)}]
}

# BIAS
# The bias diode's current over the settled periods before the first
# change and at the end of the last slot.
set times [measure::column $table time]
set current [measure::column $table $bench::bias]
set first [lindex $changes 0]
set window [expr {$codestep::settled * [dict get [lindex $results 0] old period]}]
set start [measure::average $times $current [expr {$first - $window}] $first]
# The table's last time, which can fall a rounding short of the stop time.
set last [lindex $times end]
set window [expr {$codestep::settled * [dict get [lindex $results end] new period]}]
set end [measure::average $times $current [expr {$last - $window}] $last]
set drift [measure::percent_change $start $end]
if {abs($drift) > $bench::biasLimit} {
    error "codestep: bias current moved by [format %.3f $drift]% from the first change to the end"
}

set summary [codestep::summary $results]
bench::figure runts [dict get $summary runts] %d
bench::figure deviation_pct [dict get $summary deviation_pct]
bench::figure settle_periods [dict get $summary settle_periods] %d
bench::figure bias_start_na [expr {$start * 1e9}]
bench::figure bias_end_na [expr {$end * 1e9}]
