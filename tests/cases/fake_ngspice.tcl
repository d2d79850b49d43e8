# Stand-in for ngspice in pipe mode, for the trim bench's own tests. It
# answers the few commands that the bench library sends with an ideal
# clock whose frequency follows the code and temperature:
#   f = (2.6 MHz - 20 kHz * code) * (1 + 1e-3 * (27 - temp))
# so 2.000 MHz falls exactly on code 30 at 27 C. FAKE_LAW=stuck gives a
# clock that never starts.

set law [expr {[info exists env(FAKE_LAW)] ? $env(FAKE_LAW) : "linear"}]
set temp 27.0
set vdd 1.8
set bits {0 0 0 0 0 0}
set now 0.0
set stop ""
set rises {}
set period ""

proc code {} {
    set code 0
    foreach bit $::bits weight {1 2 4 8 16 32} {
        incr code [expr {$bit * $weight}]
    }
    return $code
}

proc period {} {
    set freq [expr {(2.6e6 - 20e3 * [code]) * (1.0 + 1e-3 * (27.0 - $::temp))}]
    return [expr {1.0 / $freq}]
}

# Rises up to the present time. A new code takes effect from the last rise.
proc advance {to} {
    if {$::law eq "stuck"} {
        set ::now $to
        return
    }
    if {[llength $::rises] == 0} {
        set next 0.25e-6
    } else {
        set next [expr {[lindex $::rises end] + [period]}]
    }
    while {$next <= $to} {
        lappend ::rises $next
        set next [expr {$next + [period]}]
    }
    set ::now $to
}

proc write_table {path names} {
    set channel [open $path w]
    puts $channel [join [concat time $names]]
    set rows [list [list 0.0 0.0]]
    foreach rise $::rises {
        set half [expr {0.5 * [period]}]
        foreach time [list [expr {$rise - 1e-9}] [expr {$rise + 1e-9}] \
                [expr {$rise + $half - 1e-9}] [expr {$rise + $half + 1e-9}]] level {0.0 1 1 0.0} {
            if {$time <= $::now} {
                lappend rows [list $time [expr {$level * $::vdd}]]
            }
        }
    }
    foreach row $rows {
        set line [format %.14e [lindex $row 0]]
        foreach name $names {
            switch -glob -- $name {
                v(clk) {append line " " [lindex $row 1]}
                i(vsup) {append line " -5e-06"}
                default {append line " 5e-07"}
            }
        }
        puts $channel $line
    }
    close $channel
}

while {[gets stdin line] >= 0} {
    set line [string trim $line]
    if {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
    } elseif {$line eq "quit"} {
        exit 0
    } elseif {[regexp {^option temp=(\S+)$} $line -> value]} {
        set temp $value
    } elseif {[regexp {^alter vsup dc=(\S+)$} $line -> value]} {
        set vdd $value
    } elseif {[regexp {^alter vcin([0-5]) dc=(\S+)$} $line -> bit level]} {
        lset bits $bit [expr {$level < 0.5 * $vdd}]
    } elseif {[regexp {^stop when time > (\S+)$} $line -> value]} {
        set stop $value
    } elseif {[regexp {^(tran |resume)} $line]} {
        if {$stop eq ""} {
            puts "Error: no breakpoint"
        } else {
            advance $stop
            puts "1 : condition met: stop when time > $stop"
        }
    } elseif {[regexp {^meas tran edge when v\(clk\)=\S+ rise=1 from=(\S+)$} $line -> from]} {
        set edge ""
        foreach rise $rises {
            if {$rise > $from} {
                set edge $rise
                break
            }
        }
        if {$edge eq ""} {
            puts "Error: measure  edge  when(WHEN) : out of interval"
        } else {
            puts [format "edge                =  %.14e" $edge]
        }
    } elseif {[regexp {^wrdata (\S+) (.*)$} $line -> path names]} {
        write_table $path $names
    }
    flush stdout
}
