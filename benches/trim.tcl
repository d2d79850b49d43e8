source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set runVdd [bench::setting vdd]
set runTemp [bench::setting temp]
set vectors [list v(clk) i(vsup) $bench::bias]
set stop [bench::stop_time]

set deck [bench::macro_deck [file join $folder trim.sp] "dauclockref trim bench" code=32]
set session [bench::open_session $deck]

# SEARCH AT 27 C AND 1.8 V
# The header sets the run's temperature and supply, so the search
# overrides both, and the log shows TEMP = 27 for each of its runs.
proc search_point {session code} {
    global folder vectors stop
    bench::set_point $session $code 1.8
    spice::do $session "option temp=27"
    set table [bench::transient $session [file join $folder search.txt] $vectors $stop]
    set result [bench::clock $table $bench::settle 1.8]
    puts [format "search: code %2d  %.6f MHz  bias %.2f nA" $code \
        [expr {[dict get $result freq] / 1e6}] [expr {[dict get $result bias_end] * 1e9}]]
    return [dict get $result freq]
}
set search [trim::search [list ::search_point $session] $bench::target]
set code [dict get $search code]

# MEASURE AT THE RUN'S TEMPERATURE AND SUPPLY
bench::set_point $session $code $runVdd
spice::do $session "option temp=$runTemp"
set table [bench::transient $session [file join $folder measure.txt] $vectors $stop]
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
puts "measured at $runTemp C and $runVdd V"
