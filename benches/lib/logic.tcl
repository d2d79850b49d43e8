package require Tcl 8.6

namespace eval logic {
    variable outputs {code result done fail ready}
}

# Icarus ends a run with "FILE:LINE: $finish called at TIME (UNIT)".
proc logic::is_finish {line} {
    regexp {^\S+:\d+: \$finish called at \d+ \(\d*[munpf]?s\)$} $line
}

proc logic::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "logic: empty output"
    }
    return $lines
}

# CHECKS
# One "check NAME pass" or "check NAME FAIL what was expected and seen"
# line a check, then "summary checks N failures M", whose counts must match
# the lines. Returns a dict of checks, failures, names and failed, where
# failed holds NAME and its text for each failed check.
proc logic::checks {text} {
    set names {}
    set failed {}
    set summary 0
    foreach line [lines $text] {
        if {$summary} {
            if {[is_finish $line]} {
                continue
            }
            error "logic: line after the summary: \"$line\""
        }
        if {[regexp {^check (\S+) (pass|FAIL)(?: (.*))?$} $line -> name verdict seen]} {
            if {$name in $names} {
                error "logic: check $name is reported twice"
            }
            if {$verdict eq "pass" && $seen ne ""} {
                error "logic: line not understood: \"$line\""
            }
            lappend names $name
            if {$verdict eq "FAIL"} {
                lappend failed $name $seen
            }
        } elseif {[regexp {^summary checks (\d+) failures (\d+)$} $line -> count failures]} {
            set summary 1
        } elseif {[is_finish $line]} {
            error "logic: the bench finished before its summary"
        } else {
            error "logic: line not understood: \"$line\""
        }
    }
    if {!$summary} {
        error "logic: no summary line, so the bench stopped early"
    }
    if {$count != [llength $names] || $failures != [llength $failed] / 2} {
        error "logic: the summary gives $count checks and $failures failures,\
            the lines [llength $names] and [expr {[llength $failed] / 2}]"
    }
    return [dict create checks $count failures $failures names $names failed $failed]
}

# Adds up the results of several runs of the bench. A check name may
# appear in one run only.
proc logic::merge {results} {
    set total [dict create checks 0 failures 0 names {} failed {}]
    foreach result $results {
        foreach name [dict get $result names] {
            if {$name in [dict get $total names]} {
                error "logic: check $name is reported by two runs"
            }
            dict lappend total names $name
        }
        dict incr total checks [dict get $result checks]
        dict incr total failures [dict get $result failures]
        dict lappend total failed {*}[dict get $result failed]
    }
    return $total
}

# Names of required that no check carries.
proc logic::missing {result required} {
    set names [dict get $result names]
    lmap name $required {expr {$name in $names ? [continue] : $name}}
}

# RESET TEST
# "unknown_before_reset N" first, then "unknown OUTPUT N" for each output,
# then "summary unknown_outputs N". The outputs must start unknown, or the
# test proves nothing, and the summary must be the sum. Returns the number
# of unknown output bits after reset.
proc logic::unknown_outputs {text} {
    variable outputs
    set lines [lines $text]
    if {![regexp {^unknown_before_reset (\d+)$} [lindex $lines 0] -> before]} {
        error "logic: reset test output does not begin with unknown_before_reset"
    }
    if {$before == 0} {
        error "logic: the outputs were known before reset, so the reset test proves nothing"
    }
    set counts [dict create]
    set summary ""
    foreach line [lrange $lines 1 end] {
        if {$summary ne ""} {
            if {[is_finish $line]} {
                continue
            }
            error "logic: line after the summary: \"$line\""
        }
        if {[regexp {^summary unknown_outputs (\d+)$} $line -> summary]} {
            continue
        }
        if {[regexp {^unknown (\S+) (\d+)$} $line -> name count]} {
            if {$name ni $outputs || [dict exists $counts $name]} {
                error "logic: unexpected or repeated output in \"$line\""
            }
            dict set counts $name $count
        } elseif {[is_finish $line]} {
            error "logic: the reset test finished before its summary"
        } else {
            error "logic: line not understood: \"$line\""
        }
    }
    if {$summary eq ""} {
        error "logic: no summary line, so the reset test stopped early"
    }
    foreach name $outputs {
        if {![dict exists $counts $name]} {
            error "logic: the reset test gives no count for $name"
        }
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total != $summary} {
        error "logic: the summary gives $summary unknown bits, the lines $total"
    }
    return $summary
}
