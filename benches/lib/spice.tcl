package require Tcl 8.6

namespace eval spice {
    namespace export start do stop

    variable count 0
    variable channel       ;# ngspice pipe, by handle
    variable log           ;# log file, by handle
    variable logPath       ;# log file name, by handle
    variable marks         ;# markers sent, by handle

    # Lines that void a result. Some ngspice errors (an unknown command,
    # a missing vector in print, a file it cannot write) carry no Error
    # prefix, so they are matched by their own text.
    variable voiding {
        {^Error}
        {^error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such vector}
        {Unable to open}
        {doAnalyses}
        {no such command available}
        {is not available or has zero length}
        {interrupted due to error}
        {No such file or directory}
    }
}

proc spice::start {deck} {
    variable count
    variable channel
    variable log
    variable logPath
    variable marks

    set deck [file normalize $deck]
    if {![file isfile $deck]} {
        error "spice: no such deck \"$deck\""
    }

    # Run ngspice in the deck folder so that its .spiceinit, includes
    # and wrdata files resolve there.
    set handle spice[incr count]
    set here [pwd]
    cd [file dirname $deck]
    try {
        set pipe [open |[list ngspice -p [file tail $deck] 2>@1] r+]
    } on error message {
        error "spice: cannot start ngspice: $message"
    } finally {
        cd $here
    }
    fconfigure $pipe -buffering line
    set channel($handle) $pipe
    set logPath($handle) $deck.log
    set log($handle) [open $deck.log a]
    puts $log($handle) "# ngspice -p [file tail $deck]"
    set marks($handle) 0

    # Errors in the deck appear while it loads.
    if {[catch {do $handle ""} message options]} {
        catch {stop $handle}
        return -options $options $message
    }
    return $handle
}

# The pipe of a running session, or an error for an unknown handle.
proc spice::pipe {handle} {
    variable channel
    if {![info exists channel($handle)]} {
        error "spice: no session \"$handle\""
    }
    return $channel($handle)
}

# Lines matching a pattern of ALLOWED are not judged.
proc spice::do {handle commands {allowed {}}} {
    variable log
    variable logPath
    variable marks
    variable voiding

    set pipe [pipe $handle]
    set mark spice_sync_[incr marks($handle)]

    # SEND
    foreach line [split $commands \n] {
        if {[string trim $line] ne ""} {
            lappend sent [string trim $line]
        }
    }
    if {[info exists sent]} {
        set step "\"[lindex $sent 0]\""
    } else {
        set step "loading the deck"
    }
    lappend sent "echo $mark"
    foreach line $sent {
        puts $log($handle) "> $line"
    }
    if {[catch {
        foreach line $sent {
            puts $pipe $line
        }
    } message]} {
        flush $log($handle)
        error "spice: ngspice has exited, cannot send $step ($message)"
    }

    # RECEIVE
    # After an error ngspice stops echoing commands and the next output
    # follows its prompt on the same line, so the prompt is stripped
    # before a line is judged.
    set output {}
    set problem ""
    while {1} {
        if {[gets $pipe line] < 0} {
            flush $log($handle)
            error "spice: ngspice exited during $step, see $logPath($handle)"
        }
        puts $log($handle) "< $line"
        regsub {^(ngspice [0-9]+ -> )+} $line {} line
        if {$line eq $mark} {
            break
        }
        if {$line eq "echo $mark"} {
            continue
        }
        set judged 1
        foreach pattern $allowed {
            if {[regexp -- $pattern [string trimleft $line]]} {
                set judged 0
            }
        }
        if {$problem eq "" && $judged} {
            foreach pattern $voiding {
                if {[regexp -- $pattern [string trimleft $line]]} {
                    set problem [string trim $line]
                    break
                }
            }
        }
        lappend output $line
    }
    flush $log($handle)

    if {$problem ne ""} {
        error "spice: ngspice reported \"$problem\" during $step,\
            see $logPath($handle)"
    }
    return [join $output \n]
}

proc spice::stop {handle} {
    variable channel
    variable log
    variable logPath
    variable marks

    set pipe [pipe $handle]
    puts $log($handle) "> quit"
    catch {puts $pipe quit}
    while {[gets $pipe line] >= 0} {
        puts $log($handle) "< $line"
    }
    set failed [catch {close $pipe} message options]
    if {$failed} {
        puts $log($handle) "! $message"
    }
    close $log($handle)
    unset channel($handle) log($handle) logPath($handle) marks($handle)

    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "spice: ngspice exited with status [lindex $code 2]"
        }
        error "spice: ngspice ended abnormally: $message"
    }
}
