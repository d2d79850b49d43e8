package require Tcl 8.6

set libraryFolder [file dirname [file normalize [info script]]]
source [file join $libraryFolder measure.tcl]
source [file join $libraryFolder spice.tcl]
source [file join $libraryFolder trim.tcl]
source [file join $libraryFolder start.tcl]

namespace eval bench {
    variable root [file dirname [file dirname $libraryFolder]]

    # TIMING, in s
    variable settle 4.5e-6        ;# from a start at the operating point
    variable slowest 1.3e-6       ;# code 63 at ss_cold is 1.07 us, with margin
    variable periods 4            ;# whole periods measured after the skipped one
    variable stepped 2            ;# periods skipped after a code step
    variable running 2e-3         ;# end of a stepped transient, never reached
    variable target 2e6
    variable fixed 42             ;# C0 in unit cells
    variable offset 102           ;# C0 and the drawn core's own capacitance (59.7 units at tt), in units of one code
    variable bias "@m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8\[id\]"   ;# diode current, the tails copy it
    variable biasLimit 0.5        ;# %, start against end of a window
    variable agree 2e-4           ;# successive periods that count as settled
    variable now 0                ;# where a stepped transient stands, in s
    variable firstEdge 10e-6      ;# from the operating point to the first CLK edge, at most
    variable fromOperatingPoint {5e-5 8}   ;# agreement and least periods for a first code
    variable step 2n              ;# step limit of every transient
    variable halt {^([0-9]+ ?: condition met: stop +when time > [-+.0-9e]+)?doAnalyses: }
}

# RUN SETTINGS

proc bench::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "bench: $key is not set; run this bench through signoff"
    }
    return $::env($key)
}

proc bench::stop_time {} {
    variable settle
    variable slowest
    variable periods
    return [expr {$settle + ($periods + 2) * $slowest}]
}

# DECKS

# The macro starts enabled at its operating point, with SA pulled below SB
# for the first step only. This skips the enable start-up, which the
# startup bench covers, and leaves the array's floating plates at their
# settled level rather than where a fresh enable couples them.
# These decks keep trtol = 1, because the benches halt and resume their
# transients: at the default tolerance halts every 2 us left the periods
# scattered by about 0.1% rms (tt, code 32), where a code counts as
# settled at 0.02%. With trtol = 1 a trim run at tt takes 7% longer.
proc bench::macro_deck {path title parameters {codes ""} {enable ""} {includes {}}} {
    variable root
    if {$codes eq ""} {
        set codes ".include \"$root/benches/codes.spice\""
    }
    if {$enable eq ""} {
        set enable ".include \"$root/benches/enable.spice\""
    }
    set lines [list "* $title" \
        ".include \"[setting header]\"" \
        ".include \"[setting netlist]\"" \
        {*}[lmap file $includes {format {.include "%s"} $root/$file}] \
        ".include \"$root/spice/dauclockref.spice\"" \
        ".param ten=0.2u enlow=0 $parameters" \
        ".include \"$root/benches/supply.spice\"" \
        $enable \
        $codes \
        ".include \"$root/benches/fixture.spice\"" \
        ".ic v(xdut.xcore.sa)=0.5" \
        ".option klu trtol=1" \
        ".end"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Tables carry 14 digits, because at 9 a stepped transient's shortest
# steps (0.1 fs near a breakpoint) print the same time twice.
proc bench::open_session {deck} {
    set session [spice::start $deck]
    spice::do $session "set wr_singlescale\nset wr_vecnames\nset numdgt=14"
    return $session
}

# Set the trim code and supply by altering the fixture's sources, since a
# reset would parse the kit's models again (about 5 s a time).
proc bench::set_point {session code vdd} {
    set commands [list "alter vsup dc=$vdd" "alter vdrv dc=$vdd"]
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? 0.0 : $vdd}]
        lappend commands "alter vcin$bit dc=$level"
    }
    spice::do $session [join $commands \n]
}

# Run one transient and return its table. A table of the last run is
# deleted first, so that a failed wrdata can never hand back old data.
proc bench::transient {session file vectors stop} {
    file delete -force $file
    spice::do $session "save [join $vectors]\ntran $bench::step $stop\nwrdata $file [join $vectors]"
    return [measure::read_table $file]
}

# A transient that the bench steps while it runs: the first call starts
# it, later ones resume it, and each halts at the first step after STOP,
# so that sources can be altered in between.
# ngspice reports the halt through doAnalyses, with a text that varies
# (a pause, or too many iterations), so that line is let through only
# when the breakpoint was met. It comes on stderr and can land on the end
# of the breakpoint's own line.
proc bench::run_to {session stop {first 0}} {
    variable running
    variable now
    set start [expr {$first ? "tran $bench::step $running" : "resume"}]
    variable halt
    set output [spice::do $session "delete all\nstop when time > $stop\n$start" [list $halt]]
    if {![regexp -line {condition met: stop +when time > } $output]} {
        error "bench: the transient ended before its breakpoint at $stop s"
    }
    set now $stop
}

# The first rising edge of CLK after AFTER, found by ngspice's measure on
# the transient so far. The transient is run on by half an estimated
# period at a time, up to WAIT after AFTER (by default eight estimated
# periods: in one sweep at ss_cold the first edge after the 31 to 32 carry
# was more than 2.5 periods late, in a rerun with two solver threads it
# was not).
proc bench::next_rise {session level after estimate {wait ""}} {
    variable now
    if {$wait eq ""} {
        set wait [expr {8.0 * $estimate}]
    }
    set target [expr {$after + $estimate}]
    while {1} {
        if {$target > $now} {
            run_to $session $target
        }
        set output [spice::do $session "meas tran edge when v(clk)=$level rise=1 from=$after" \
            {{^Error: measure +edge +when}}]
        if {[regexp -line {^\s*edge\s*=\s*(\S+)} $output -> rise] && [measure::is_number $rise]} {
            return $rise
        }
        if {$target >= $after + $wait - 1e-15} {
            break
        }
        set target [expr {min($target + 0.5 * $estimate, $after + $wait)}]
    }
    error "bench: no rising edge of CLK within [format %.3g $wait] s after $after s"
}

# Set a code in a running transient and follow CLK until two successive
# periods agree within 0.02%, at most BOUND periods after the step. WAIT
# bounds the time to the first edge, which from the operating point is
# the oscillator's own start. The result gives the time from the step to
# the first edge in settled periods (first). WITHIN, if given, replaces
# the 0.02% for this code, and LEAST periods at the least are taken.
#
# From the operating point the period creeps for some 15 periods as the
# replica loop settles, slowly at first. At ss_cold two of the first three
# periods of code 0 agreed within 0.02%, and the step to code 1 then read
# 1.54% where a sweep after a fixed 4.5 us settle had read 1.34%. So the
# first code of a transient takes 8 periods at the least and 0.005%
# (bench::fromOperatingPoint). The
# first period after a bit-0 step can be 5% long on the drawn core, and
# the replica loop takes a few periods to recover from a code step.
proc bench::step_code {session code vdd estimate {bound 16} {wait ""} {within ""} {least 2}} {
    variable now
    variable agree
    if {$within eq ""} {
        set within $agree
    }
    set_point $session $code $vdd
    set from $now
    set level [expr {$vdd / 2.0}]
    set rises {}
    set after $from
    set spacing [expr {0.3 * $estimate}]
    while {1} {
        lappend rises [next_rise $session $level $after $estimate $wait]
        set wait ""
        set result [measure::settled_period $rises $within]
        if {$result ne "" && [dict get $result periods] >= $least} {
            break
        }
        if {[llength $rises] > $bound} {
            error "bench: code $code did not settle within $bound periods"
        }
        if {[llength $rises] > 1} {
            set spacing [expr {0.5 * ([lindex $rises end] - [lindex $rises end-1])}]
            set estimate [expr {2.0 * $spacing}]
        }
        set after [expr {[lindex $rises end] + $spacing}]
    }
    dict set result from $from
    dict set result first [expr {([lindex $rises 0] - $from) / [dict get $result period]}]
    dict set result rises $rises
    dict set result freq [expr {1.0 / [dict get $result period]}]
    return $result
}

# The first code of a transient, from the operating point: the code and
# supply are set, the transient starts from its operating point and halts
# at 0.2 us, and the code is followed from there. Its first edge may take
# bench::firstEdge, and it counts as settled as bench::fromOperatingPoint
# says unless WITHIN and LEAST are given.
proc bench::first_code {session code vdd estimate {within ""} {least ""}} {
    variable firstEdge
    variable fromOperatingPoint
    lassign $fromOperatingPoint settled periods
    if {$within eq ""} {
        set within $settled
    }
    if {$least eq ""} {
        set least $periods
    }
    set_point $session $code $vdd
    run_to $session 0.2e-6 1
    return [step_code $session $code $vdd $estimate 40 $firstEdge $within $least]
}

# The table of a transient so far.
proc bench::table {session file vectors} {
    file delete -force $file
    spice::do $session "wrdata $file [join $vectors]"
    return [measure::read_table $file]
}

# MEASUREMENTS

proc bench::slice {times values from {to ""}} {
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first < 0} {
        set first 0
    }
    set last end
    if {$to ne ""} {
        set last [lsearch -sorted -real -bisect $times $to]
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Clock figures from the settled part of a run: the first whole periods
# after FROM are skipped, the rest are measured.
proc bench::clock {table from vdd {skip 1}} {
    variable bias
    variable biasLimit
    set times [measure::column $table time]
    lassign [slice $times [measure::column $table v(clk)] $from] window clk
    set result [measure::clock $window $clk [expr {$vdd / 2.0}] $skip]

    set rises [lrange [measure::crossings $window $clk [expr {$vdd / 2.0}] rise] $skip end]
    set first [lindex $rises 0]
    set last [lindex $rises end]
    dict set result from $first
    dict set result to $last

    if {$bias in [dict get $table names]} {
        set current [measure::column $table $bias]
        set start [measure::average $times $current $first [lindex $rises 1]]
        set end [measure::average $times $current [lindex $rises end-1] $last]
        set drift [measure::percent_change $start $end]
        dict set result bias_start $start
        dict set result bias_end $end
        dict set result bias_drift_pct $drift
        if {abs($drift) > $biasLimit} {
            error "bench: bias current moved by [format %.3f $drift]% across the window"
        }
    }
    if {"i(vsup)" in [dict get $table names]} {
        dict set result current [expr {-[measure::average $times [measure::column $table i(vsup)] $first $last]}]
    }
    return $result
}

proc bench::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}
