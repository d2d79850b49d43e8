source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set level [expr {$vdd / 2.0}]
set vectors [list v(clk) i(vsup)]

# EN is driven low at toff and stays low. The first run never drops it and
# finds the clock's phase; the runs that follow are the same simulation up
# to toff, so they drop EN in the middle of a high and of a low phase.
set sources [list "VENIN ENIN 0 pwl(0 0 {toff} 0 {toff+2n} {vdd})" \
    "XENDRV ENIN 0 0 VDRV VDRV EN sky130_fd_sc_hd__inv_1"]
set deck [file join $folder enable.sp]
bench::macro_deck $deck "dauclockref enable bench" "code=32 toff=1" \
    ".include \"$bench::root/benches/codes.spice\"" [join $sources \n]
set session [bench::open_session $deck]

proc edges {table} {
    global level
    set times [measure::column $table time]
    set clk [measure::column $table v(clk)]
    return [list $times $clk [measure::crossings $times $clk $level rise] \
        [measure::crossings $times $clk $level fall]]
}

set phaseEnd 8e-6
set table [bench::transient $session [file join $folder phase.txt] $vectors $phaseEnd]
lassign [edges $table] times clk rises falls
set start [lindex $rises end-1]
set fall [measure::first_after $falls $start]
set stop [measure::first_after $rises $fall]
if {$fall eq "" || $stop eq ""} {
    error "enable: no whole period to place EN in"
}
set high [expr {$fall - $start}]
set low [expr {$stop - $fall}]

set runts 0
set stuck 0
set offCurrent 0.0
foreach {phase toff} [list high [expr {($start + $fall) / 2}] low [expr {($fall + $stop) / 2}]] {
    spice::do $session "alterparam toff=$toff\nreset"
    set end [expr {$toff + 6e-6}]
    set table [bench::transient $session [file join $folder $phase.txt] $vectors $end]
    lassign [edges $table] times clk rises falls

    # The pulse under way when EN falls must finish at full width, and
    # nothing may follow it.
    set last [lindex [lmap time $rises {expr {$time < $toff ? $time : [continue]}}] end]
    set lastFall [measure::first_after $falls $last]
    if {$lastFall eq "" || $lastFall - $last < 0.8 * $high} {
        incr runts
    }
    if {[llength [lmap time $rises {expr {$time > $toff ? $time : [continue]}}]] > 0} {
        incr runts
    }
    if {[lindex $clk end] > 0.1 * $vdd} {
        incr stuck
    }
    set current [expr {-[measure::average $times [measure::column $table i(vsup)] [expr {$end - 1e-6}] [lindex $times end]]}]
    set offCurrent [expr {max($offCurrent, $current)}]
    puts [format "EN low in the %s phase at %.3f us: last high pulse %.1f ns, supply %.4f uA" \
        $phase [expr {$toff * 1e6}] [expr {($lastFall - $last) * 1e9}] [expr {$current * 1e6}]]
}
spice::stop $session

bench::figure runts $runts %d
bench::figure stuck_high $stuck %d
bench::figure off_current_ua [expr {$offCurrent * 1e6}]
