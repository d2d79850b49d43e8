source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set runVdd [bench::setting vdd]
set runTemp [bench::setting temp]
set vectors [list v(clk) i(vsup) $bench::bias]

# The trim point: every part is trimmed here, whatever the run's own point.
set trimTemp 27
set trimVdd 1.8

set deck [bench::macro_deck [file join $folder trim.sp] "dauclockref trim bench" code=32]
set session [bench::open_session $deck]

# SEARCH AT THE TRIM POINT
# The search steps the code in one running transient, as the trim logic
# does, and reads each code once two successive periods agree. The first
# code starts from the operating point. The header sets the run's
# temperature and supply, so the search overrides both, and the log shows
# TEMP = 27 for it.
set periods [dict create]
proc search_point {session code {agree ""} {least 2}} {
    global vectors periods trimTemp trimVdd
    if {[dict size $periods] == 0} {
        spice::do $session "option temp=$trimTemp\nsave [join $vectors]"
        set result [bench::first_code $session $code $trimVdd 0.5e-6 $agree $least]
    } else {
        set near [lindex [lsort -integer -index 1 [lmap known [dict keys $periods] {
            list $known [expr {abs($known - $code)}]}]] 0 0]
        set estimate [expr {[dict get $periods $near] * ($bench::offset + $code) \
            / ($bench::offset + $near)}]
        set result [bench::step_code $session $code $trimVdd $estimate 16 "" $agree $least]
    }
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

# Every run searches its own part at the trim point in its own transient,
# whatever its own point, so that no run reads what another wrote.
set atTrim [expr {$runTemp == $trimTemp && $runVdd == $trimVdd}]
set search [trim::search [list ::search_point $session] $bench::target 6 $bench::offset \
    [list ::rough_point $session]]
dict set search runs [llength [dict get $search measured]]
set code [dict get $search code]

# MEASURE AT THE RUN'S TEMPERATURE AND SUPPLY
# At the trim point the search's transient goes on at the code found, for
# five periods at least, so that the three measured ones come two periods
# after any last step (the code found is often the code the search read
# last, which settles at once). Elsewhere a fresh ngspice starts from the
# operating point (an operating point solved after the search lands a
# little apart, 0.008% in one trial) and settles as a first code does. The
# last three periods are measured. The fresh ngspice reads the same deck,
# so it draws the same mismatch sample.
set estimate [expr {1.0 / [dict get $search freq]}]
if {$atTrim} {
    set settled [bench::step_code $session $code $trimVdd $estimate 16 "" "" 5]
} else {
    spice::stop $session
    set session [bench::open_session $deck]
    spice::do $session "option temp=$runTemp\nsave [join $vectors]"
    set settled [bench::first_code $session $code $runVdd $estimate]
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
bench::figure search_runs [dict get $search runs] %d
puts "measured at $runTemp C and $runVdd V"
