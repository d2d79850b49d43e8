package require Tcl 8.6

namespace eval flow {
    variable number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# REPORT FILES
# Some reports are empty when all is well (check_setup), so only
# read_report insists on text.
proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::read_report {path} {
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        error "flow: empty report $path"
    }
    return $text
}

proc flow::to_number {word what} {
    variable number
    if {![regexp "^$number\$" $word]} {
        error "flow: $what is not a number: '$word'"
    }
    return [expr {double($word)}]
}

# DETAILED ROUTING
# The router logs a count after every iteration, and reruns from the start
# when antennas are repaired, so the last count is the final one.
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {Number of violations(.*)$} $text]
    if {[llength $counts] == 0} {
        error "flow: no violation count in the detailed-route log"
    }
    if {[string last "Complete detail routing" $text] < [string last "Number of violations" $text]} {
        error "flow: the detailed-route log stops before the end of routing"
    }
    foreach {line rest} $counts {
        if {![regexp {^ = ([0-9]+)\.\s*$} $rest -> count]} {
            error "flow: violation count not understood: '[string trim $line]'"
        }
    }
    return [scan $count %d]
}

# CELL USAGE
# report_cell_usage of the final report: count and area for each kind of
# cell, with the total.
proc flow::cell_usage {text} {
    set start [string first "Cell type report:" $text]
    if {$start < 0} {
        error "flow: no cell type report"
    }
    set usage [dict create]
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} {
            break
        }
        set kind [join [lrange $words 0 end-2]]
        lassign [lrange $words end-1 end] count area
        if {![string is digit -strict $count]} {
            error "flow: cell count of '$kind' is not a whole number: '$count'"
        }
        dict set usage $kind [list [scan $count %d] [to_number $area "area of '$kind'"]]
        if {$kind eq "Total"} {
            return $usage
        }
    }
    error "flow: the cell type report has no total"
}

# PATH REPORTS
# report_checks in its full format: one slack line a path. A report may hold
# several path groups, and the worst slack over all of them is wanted.
proc flow::slacks {text} {
    if {[string match "*No paths found*" $text]} {
        error "flow: the timing report has no paths"
    }
    set starts [regexp -all -line {^Startpoint: } $text]
    set values {}
    foreach {line word} [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $text] {
        lappend values [to_number $word slack]
    }
    if {[llength $values] == 0} {
        error "flow: no slack in the timing report"
    }
    if {[llength $values] != $starts} {
        error "flow: $starts paths but [llength $values] slacks in the timing report"
    }
    return $values
}

proc flow::worst_slack {text} {
    return [tcl::mathfunc::min {*}[slacks $text]]
}

# Delay of one path from its launch clock edge to its data arrival. Returns
# an empty string when the report holds no path, which happens for an
# endpoint transition that no path reaches.
proc flow::path_delay {text} {
    if {[string match "*No paths found*" $text]} {
        return ""
    }
    if {[regexp -all -line {^Startpoint: } $text] != 1} {
        error "flow: expected exactly one path in the report"
    }
    set launch [string range $text 0 [string first "data arrival time" $text]]
    if {![regexp -line {^\s*\S+\s+(\S+)\s+clock \S+ \((?:rise|fall) edge\)\s*$} $launch -> edge]} {
        error "flow: no launch clock edge in the path report"
    }
    set arrivals [regexp -all -inline -line {^\s*(\S+)\s+data arrival time\s*$} $text]
    if {[llength $arrivals] != 4} {
        error "flow: expected a data arrival time and its summary line"
    }
    set arrival [to_number [lindex $arrivals 1] "data arrival time"]
    set summary [to_number [lindex $arrivals 3] "data arrival time"]
    if {$arrival != -$summary} {
        error "flow: data arrival $arrival disagrees with its summary $summary"
    }
    return [expr {$arrival - [to_number $edge "clock edge"]}]
}

# Change of a path delay with the derate applied, in percent of the delay
# without it.
proc flow::derate_change {plain derated} {
    if {$plain <= 0} {
        error "flow: path delay without derate is $plain"
    }
    return [expr {100.0 * ($derated / $plain - 1.0)}]
}

# check_setup writes one unindented line a problem, with its pins indented
# below it, and nothing at all for a clean design.
proc flow::setup_problems {text} {
    return [regexp -all -inline -line {^\S.*$} $text]
}

# TIMING SESSION
# One OpenSTA session a corner, with that corner's Liberty alone. Besides
# the worst setup and hold paths, it reports the worst register-to-register
# path at each check, with and without the derate, between the same launch
# register and endpoint and for each endpoint transition, so the two delays
# differ by the derate alone.
proc flow::sta_script {liberty netlist spef sdc design folder} {
    return [string map [list @LIBERTY@ [list $liberty] @NETLIST@ [list $netlist] \
        @SPEF@ [list $spef] @SDC@ [list $sdc] @DESIGN@ [list $design] \
        @FOLDER@ [list $folder]] {
proc save {name command} {
    sta::redirect_string_begin
    set failed [catch {uplevel #0 $command} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    set channel [open [file join @FOLDER@ $name.rpt] w]
    puts -nonewline $channel $text
    close $channel
}

proc timing {} {
    read_liberty @LIBERTY@
    read_verilog @NETLIST@
    link_design @DESIGN@
    read_spef @SPEF@
    read_sdc @SDC@
    set_propagated_clock [all_clocks]

    save setup_check {check_setup -verbose}
    save max {report_checks -path_delay max -digits 4}
    save min {report_checks -path_delay min -digits 4}

    set registers [list [all_registers -clock_pins] [all_registers -data_pins]]
    foreach check {max min} {
        set path [lindex [find_timing_paths -path_delay $check \
            -from [lindex $registers 0] -to [lindex $registers 1]] 0]
        if {$path eq ""} {
            error "no register-to-register path"
        }
        set ::launch($check) [get_cells -of_objects [get_property $path startpoint]]
        set ::end($check) [get_property $path endpoint]
    }
    foreach derate {derated plain} {
        if {$derate eq "plain"} {
            unset_timing_derate
        }
        foreach check {max min} {
            foreach transition {rise fall} {
                save ${check}_${transition}_$derate [list report_checks -path_delay $check \
                    -digits 6 -from $::launch($check) -${transition}_to $::end($check)]
            }
        }
    }
}

if {[catch timing message]} {
    puts "timing failed: $message"
    exit 1
}
puts "timing complete"
exit 0
}]
}
