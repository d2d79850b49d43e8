source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set runVdd [bench::setting vdd]
set runTemp [bench::setting temp]
set vectors [list v(clk) i(vsup) $bench::bias]

set deck [bench::macro_deck [file join $folder trim.sp] "dauclockref trim bench" code=32]
set session [bench::open_session $deck]

# SEARCH AT 27 C AND 1.8 V
# The search steps the code in one running transient, as the trim logic
# does, and measures each code after two periods to settle. Each code's
# slot is six of its periods with 10% to spare, its period estimated from
# the nearest code measured and the period law. The header sets the run's
# temperature and supply, so the search overrides both, and the log shows
# TEMP = 27 for it.
set periods [dict create]
set now 0
proc search_point {session code} {
    global folder vectors periods now
    if {[dict size $periods] == 0} {
        bench::set_point $session $code 1.8
        spice::do $session "option temp=27\nsave [join $vectors]"
        bench::run_to $session [bench::stop_time] 1
        set from $bench::settle
        set skip 1
    } else {
        set near [lindex [lsort -integer -index 1 [lmap known [dict keys $periods] {
            list $known [expr {abs($known - $code)}]}]] 0 0]
        set estimate [expr {[dict get $periods $near] * ($bench::offset + $code) \
            / ($bench::offset + $near)}]
        set from $now
        bench::set_point $session $code 1.8
        bench::run_to $session [expr {$from + 6 * 1.1 * $estimate}]
        set skip $bench::stepped
    }
    set table [bench::table $session [file join $folder search.txt] $vectors]
    set now [lindex [measure::column $table time] end]
    set result [bench::clock $table $from 1.8 $skip]
    dict set periods $code [dict get $result period]
    puts [format "search: code %2d  %.6f MHz  bias %.2f nA  from %.3f us" $code \
        [expr {[dict get $result freq] / 1e6}] [expr {[dict get $result bias_end] * 1e9}] \
        [expr {$from * 1e6}]]
    return [dict get $result freq]
}
set search [trim::search [list ::search_point $session] $bench::target 6 $bench::offset]
set code [dict get $search code]

# MEASURE AT THE RUN'S TEMPERATURE AND SUPPLY
# A fresh transient from the operating point, long enough for six periods
# of a clock 10% slow.
set period [expr {1.1 / [dict get $search freq]}]
bench::set_point $session $code $runVdd
spice::do $session "delete all\noption temp=$runTemp"
set table [bench::transient $session [file join $folder measure.txt] $vectors \
    [expr {$bench::settle + ($bench::periods + 2) * $period}]]
set result [bench::clock $table $bench::settle $runVdd]
spice::stop $session

bench::figure code $code %d
bench::figure trim_freq_mhz [expr {[dict get $search freq] / 1e6}]
bench::figure freq_mhz [expr {[dict get $result freq] / 1e6}]
bench::figure error_pct [trim::error_pct [dict get $result freq] $bench::target]
bench::figure duty_pct [expr {[dict get $result duty] * 100}]
bench::figure current_ua [expr {[dict get $result current] * 1e6}]
bench::figure bias_start_na [expr {[dict get $result bias_start] * 1e9}]
bench::figure bias_end_na [expr {[dict get $result bias_end] * 1e9}]
bench::figure search_runs [llength [dict get $search measured]] %d
puts "measured at $runTemp C and $runVdd V"
