package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The trim bench runs whole, against a stand-in for ngspice
# (cases/fake_ngspice.tcl) with an ideal clock whose 2.000 MHz code is 30
# at 27 C and whose frequency rises 1e-3 a kelvin below 27 C. Each run gets
# a folder of its own inside an otherwise empty parent, as signoff lays
# them out.
set scratchFolder [makeDirectory trimbench_scratch]
set binFolder [file join $scratchFolder bin]
file mkdir $binFolder
set wrapper [file join $binFolder ngspice]
set channel [open $wrapper w]
puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $here cases fake_ngspice.tcl] \"\$@\""
close $channel
file attributes $wrapper -permissions 0755

proc run_bench {name temp vdd {law linear}} {
    global scratchFolder binFolder root
    set parent [file join $scratchFolder $name]
    set folder [file join $parent run]
    file mkdir $folder
    foreach file {header.spice cells.spice} {
        close [open [file join $parent $file] w]
    }
    set environment [list PATH=$binFolder:$::env(PATH) FAKE_LAW=$law \
        SIGNOFF_DIR=$folder SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd \
        SIGNOFF_HEADER=[file join $parent header.spice] \
        SIGNOFF_NETLIST=[file join $parent cells.spice]]
    set status [catch {exec env {*}$environment [info nameofexecutable] \
        [file join $root benches trim.tcl] 2>@1} output]
    return [list $status $output $parent]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

# Every file under the parent, relative to it, the two inputs excepted.
proc written {parent} {
    set found {}
    set folders [list $parent]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } else {
                set relative [string range $path [string length $parent/] end]
                if {$relative ni {header.spice cells.spice}} {
                    lappend found $relative
                }
            }
        }
    }
    return [lsort $found]
}

test trimbench-1.1 {at the trim point: code 30, 2.000 MHz, duty 50%} -body {
    lassign [run_bench trim 27 1.8] status output
    list $status [figure $output code] [format %.4f [figure $output freq_mhz]] \
        [expr {abs([figure $output error_pct]) < 1e-3}] [format %.2f [figure $output duty_pct]]
} -result {0 30 2.0000 1 50.00}

test trimbench-1.2 {away from the trim point the run searches its own part and measures at its own temperature} -body {
    lassign [run_bench cold -40 1.62] status output
    list $status [figure $output code] [format %.4f [figure $output trim_freq_mhz]] \
        [format %.3f [figure $output error_pct]] \
        [expr {[regexp -all -line {^search: code} $output] >= 2}] \
        [regexp -line {^measured at -40 C and 1.62 V$} $output]
} -result {0 30 2.0000 6.700 1 1}

test trimbench-1.3 {a run writes only inside its own run folder} -body {
    lassign [run_bench alone -40 1.62] status output parent
    set outside {}
    foreach path [written $parent] {
        if {![string match run/* $path]} {
            lappend outside $path
        }
    }
    list $status $outside [expr {[llength [written $parent]] > 0}]
} -result {0 {} 1}

test trimbench-1.4 {the search's first session runs at 27 C, the measuring one at the run's temperature} -body {
    lassign [run_bench sessions 85 1.98] status output parent
    set channel [open [file join $parent run trim.sp.log]]
    set log [read $channel]
    close $channel
    list $status [regexp -all -line {^> option temp=(\S+)$} $log] \
        [lmap {line temp} [regexp -all -inline -line {^> option temp=(\S+)$} $log] {set temp}]
} -result {0 2 {27 85}}

test trimbench-2.1 {a clock that never starts fails the run} -body {
    lassign [run_bench stuck 27 1.8 stuck] status output
    list $status [regexp {no rising edge of CLK} $output]
} -result {1 1}

cleanupTests
