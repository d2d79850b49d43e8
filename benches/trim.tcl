source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set runVdd [bench::setting vdd]
set runTemp [bench::setting temp]
set vectors [list v(clk) i(vsup) $bench::bias]

set deck [bench::macro_deck [file join $folder trim.sp] "dauclockref trim bench" code=32]
set session [bench::open_session $deck]

# SEARCH AT 27 C AND 1.8 V
# The search steps the code in one running transient, as the trim logic
# does, and reads each code once two successive periods agree. The first
# code starts from the operating point. The header sets the run's
# temperature and supply, so the search overrides both, and the log shows
# TEMP = 27 for it.
set periods [dict create]
proc search_point {session code {agree ""} {least 2}} {
    global vectors periods
    if {[dict size $periods] == 0} {
        bench::set_point $session $code 1.8
        spice::do $session "option temp=27\nsave [join $vectors]"
        bench::run_to $session 0.2e-6 1
        set estimate 0.5e-6
        set bound 24
        set wait $bench::firstEdge
    } else {
        set near [lindex [lsort -integer -index 1 [lmap known [dict keys $periods] {
            list $known [expr {abs($known - $code)}]}]] 0 0]
        set estimate [expr {[dict get $periods $near] * ($bench::offset + $code) \
            / ($bench::offset + $near)}]
        set bound 16
        set wait ""
    }
    set result [bench::step_code $session $code 1.8 $estimate $bound $wait $agree $least]
    dict set periods $code [dict get $result period]
    puts [format "search: code %2d  %.6f MHz  after %d periods from %.3f us%s" $code \
        [expr {[dict get $result freq] / 1e6}] [dict get $result periods] \
        [expr {[dict get $result from] * 1e6}] [expr {$agree eq "" ? "" : ", rough"}]]
    return [dict get $result freq]
}

# The middle code, from the operating point, is read to 0.3% only: it
# serves the first prediction, and the search reads it again if it needs
# it. This saves about six of the ten periods that the replica loop takes
# to settle from the operating point.
proc rough_point {session code} {
    return [search_point $session $code 3e-3 4]
}
set search [trim::search [list ::search_point $session] $bench::target 6 $bench::offset \
    [list ::rough_point $session]]
set code [dict get $search code]

# MEASURE AT THE RUN'S TEMPERATURE AND SUPPLY
# At 27 C and 1.8 V the search's own transient goes on at the code found,
# for five periods at least, so that the three measured ones come two
# periods after any last step (the code found is often the code the search
# read last, which settles at once). Elsewhere a fresh transient starts
# from the operating point and settles as a first code does. The last
# three periods are measured.
if {$runTemp == 27 && $runVdd == 1.8} {
    set settled [bench::step_code $session $code 1.8 [expr {1.0 / [dict get $search freq]}] \
        16 "" "" 5]
} else {
    spice::do $session "delete all\noption temp=$runTemp\nsave [join $vectors]"
    bench::set_point $session $code $runVdd
    bench::run_to $session 0.2e-6 1
    set settled [bench::step_code $session $code $runVdd [expr {1.0 / [dict get $search freq]}] \
        40 $bench::firstEdge {*}$bench::fromOperatingPoint]
}
set rises [dict get $settled rises]
set table [bench::table $session [file join $folder measure.txt] $vectors]
set result [bench::clock $table [expr {[lindex $rises end-3] - 0.25 * [dict get $settled period]}] $runVdd 0]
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
