package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib measure.tcl]
source [file join [file dirname $here] benches lib spice.tcl]

# The decks run in a scratch folder because ngspice writes its tables
# and the driver its log next to the deck.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    spice_test_[pid]]
file mkdir $scratch
foreach deck {rc_charge.cir rc_broken.cir} {
    file copy -force [file join $here cases $deck] $scratch
}
set deck [file join $scratch rc_charge.cir]

# HELPERS

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Time for the output to reach 1 - 1/e of the 1 V step, which starts
# half way up its 1 ns edge.
proc time_constant {handle} {
    spice::do $handle {
        tran 10n 5u
        set wr_singlescale
        set wr_vecnames
        wrdata rc_charge.txt v(out)
    }
    set table [measure::read_table [file join $::scratch rc_charge.txt]]
    set times [measure::crossings [measure::column $table time] \
        [measure::column $table v(out)] [expr {1 - exp(-1)}] rise]
    if {[llength $times] != 1} {
        error "expected one crossing, got [llength $times]"
    }
    expr {[lindex $times 0] - 0.5e-9}
}

# SESSION

test spice-1.1 {transient charge reaches 63% at one time constant} -setup {
    set handle [spice::start $deck]
} -body {
    within [time_constant $handle] 1e-6 1e-8
} -cleanup {
    spice::stop $handle
} -result ok

test spice-1.2 {alterparam and reset double the time constant} -setup {
    set handle [spice::start $deck]
} -body {
    set first [time_constant $handle]
    spice::do $handle "alterparam rval=2k\nreset"
    within [expr {[time_constant $handle] / $first}] 2.0 0.02
} -cleanup {
    spice::stop $handle
} -result ok

test spice-1.5 {a transient halted at its own breakpoint resumes after a change} -setup {
    set handle [spice::start $deck]
} -body {
    set allowed {{^doAnalyses: }}
    spice::do $handle "stop when time > 2u\ntran 10n 5u" $allowed
    set halted [spice::do $handle "print time\[length(time)-1\]"]
    regexp {= *(\S+)} $halted -> first
    spice::do $handle "alterparam rval=2k\ndelete all\nresume" $allowed
    set done [spice::do $handle "print time\[length(time)-1\]"]
    regexp {= *(\S+)} $done -> last
    list [within $first 2e-6 2e-8] [within $last 5e-6 1e-9]
} -cleanup {
    spice::stop $handle
} -result {ok ok}

test spice-1.6 {a doAnalyses line voids the run unless allowed} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "echo doAnalyses: TRAN: no convergence"
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*reported "*doAnalyses: TRAN: no convergence"*}

test spice-1.7 {an allowed line leaves the other patterns judged} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "echo doAnalyses: paused\necho Error: real" {{doAnalyses: paused}}
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*reported "*Error: real"*}

test spice-1.3 {output comes back without the marker} -setup {
    set handle [spice::start $deck]
} -body {
    set text [spice::do $handle "echo first\necho second"]
    list [lsearch -all -inline -regexp [split $text \n] {^(first|second)$}] \
        [string match *spice_sync* $text]
} -cleanup {
    spice::stop $handle
} -result {{first second} 0}

test spice-1.4 {log holds commands and replies} -setup {
    file delete $deck.log
    set handle [spice::start $deck]
} -body {
    spice::do $handle "echo logged_reply"
    spice::stop $handle
    set channel [open $deck.log]
    set text [read $channel]
    close $channel
    list [regexp -line {^> echo logged_reply$} $text] \
        [regexp -line {^< logged_reply$} $text] \
        [regexp -line {^> quit$} $text]
} -result {1 1 1}

test spice-1.5 {session survives a reported error} -setup {
    set handle [spice::start $deck]
} -body {
    catch {spice::do $handle "no_such_command"}
    spice::do $handle "echo still_here"
} -cleanup {
    spice::stop $handle
} -match glob -result {*still_here}

# ERRORS

test spice-2.1 {unknown command fails} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "no_such_command"
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*no such command available*}

test spice-2.2 {missing vector fails} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "tran 10n 1u\nwrdata rc_charge.txt v(nothing)"
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*no such vector nothing*}

test spice-2.3 {missing vector in print fails} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "tran 10n 1u\nprint v(nothing)"
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*is not available*}

test spice-2.4 {aborted analysis fails} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "tran 1 2 3"
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*Error*}

test spice-2.5 {file that cannot be written fails} -setup {
    set handle [spice::start $deck]
} -body {
    spice::do $handle "tran 10n 1u\nwrdata no_such_folder/rc.txt v(out)"
} -cleanup {
    spice::stop $handle
} -returnCodes error -match glob -result {*No such file or directory*}

test spice-2.6 {ngspice exiting during a command fails} -setup {
    set handle [spice::start $deck]
} -body {
    catch {spice::do $handle "quit 3"} message
    catch {spice::stop $handle} status
    list $message $status
} -match glob -result {{*ngspice exited during "quit 3"*} {*exited with status 3}}

test spice-2.7 {deck that does not load fails to start} -body {
    spice::start [file join $scratch rc_broken.cir]
} -returnCodes error -match glob -result {*unknown subckt*loading the deck*}

test spice-2.8 {missing deck fails to start} -body {
    spice::start [file join $scratch no_such_deck.cir]
} -returnCodes error -match glob -result {*no such deck*}

test spice-2.9 {stopped session is gone} -setup {
    set handle [spice::start $deck]
    spice::stop $handle
} -body {
    spice::do $handle "echo late"
} -returnCodes error -match glob -result {*no session*}

file delete -force $scratch
cleanupTests
