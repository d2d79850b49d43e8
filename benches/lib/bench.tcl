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
    variable running 500e-6       ;# end of a stepped transient, never reached
    variable target 2e6
    variable fixed 44             ;# C0 in unit cells
    variable offset 105           ;# C0 and the drawn core's own capacitance (60.5 units at tt), in units of one code
    variable bias "@m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8\[id\]"   ;# diode current, the tails copy it
    variable biasLimit 0.5        ;# %, start against end of a window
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
        ".end"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc bench::open_session {deck} {
    set session [spice::start $deck]
    spice::do $session "set wr_singlescale\nset wr_vecnames"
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
    spice::do $session "save [join $vectors]\ntran 2n $stop\nwrdata $file [join $vectors]"
    return [measure::read_table $file]
}

# A transient that the bench steps while it runs: the first call starts
# it, later ones resume it, and each halts at the first step after STOP,
# so that sources can be altered in between.
# ngspice reports the halt through doAnalyses, with a text that varies
# (a pause, or too many iterations), so that line is let through only
# when the breakpoint was met.
proc bench::run_to {session stop {first 0}} {
    variable running
    set start [expr {$first ? "tran 2n $running" : "resume"}]
    set output [spice::do $session "delete all\nstop when time > $stop\n$start" {{^doAnalyses: }}]
    if {![regexp -line {condition met: stop +when time > } $output]} {
        error "bench: the transient ended before its breakpoint at $stop s"
    }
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
