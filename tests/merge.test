package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools merge_fingers.tcl]
source $tool

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc merged_lines {text} {
    lindex [merge::netlist $text] 0
}

# A device's line from the merged text, by instance name.
proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return "no $name"
}

# KNOWN ANSWERS

test merge-1.1 {three fingers, two turned over, become one instance with m = 3} -body {
    device [merged_lines [read_case fingers.spice]] X0
} -result {X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.366667 pd=3.66667 as=0.166667 ps=1.66667 w=0.42 l=0.35 m=3 mult=3}

test merge-1.2 {areas follow the node, not the terminal name} -body {
    # A: 0.1 + 0.4 + 0.6 = 1.1 over three fingers; B: 0.2 + 0.3 + 0 = 0.5
    set text "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=1\n"
    append text "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=1\n"
    append text "X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.6 ps=6 w=1 l=1"
    merged_lines $text
} -result {X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.366667 pd=3.66667 as=0.166667 ps=1.66667 w=1 l=1 m=3 mult=3}

test merge-1.3 {another width on the same nodes stays apart} -body {
    device [merged_lines [read_case fingers.spice]] X3
} -result {X3 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.5 ps=5 w=0.84 l=0.35 m=1 mult=1}

test merge-1.4 {a shorted dummy's areas are split between its ends} -body {
    device [merged_lines [read_case fingers.spice]] X4
} -result {X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=3 as=2 ps=3 w=6 l=0.3 m=2 mult=2}

test merge-1.5 {capacitors and other lines pass unchanged, in order} -body {
    set lines [split [string trim [merged_lines [read_case fingers.spice]]] \n]
    list [llength $lines] [lsearch -inline $lines X6*] [lsearch -inline $lines C0*] \
        [lindex $lines end]
} -result {9 {X6 A B sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85} {C0 A VSS 1.5f} {.ends cell}}

test merge-1.6 {count of merged fingers} -body {
    lindex [merge::netlist [read_case fingers.spice]] 1
} -result 3

test merge-1.7 {other gates stay apart} -body {
    set text "X0 A G B VSS sky130_fd_pr__pfet_01v8 w=1 l=1\nX1 A H B VSS sky130_fd_pr__pfet_01v8 w=1 l=1"
    llength [split [merged_lines $text] \n]
} -result 2

test merge-1.8 {continuation lines are read as one device} -body {
    merged_lines "X0 A G B VSS sky130_fd_pr__nfet_01v8\n+ w=2 l=1\nX1 B G A VSS sky130_fd_pr__nfet_01v8 w=2 l=1"
} -result {X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=1 m=2 mult=2}

# GARBLED INPUT

test merge-2.1 {a word that is not name=value fails} -body {
    merge::netlist "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 junk"
} -returnCodes error -match glob -result {merge: cannot read "junk"*}

test merge-2.2 {a device with no width fails} -body {
    merge::netlist "X0 A G B VSS sky130_fd_pr__nfet_01v8 l=1"
} -returnCodes error -match glob -result {merge: no w in*}

test merge-2.3 {an area that is no number fails} -body {
    merge::netlist "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=big w=1 l=1"
} -returnCodes error -match glob -result {merge: ad is not a number*}

test merge-2.4 {an instance already multiplied fails} -body {
    merge::netlist "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4"
} -returnCodes error -match glob -result {merge: an instance with m already set*}

test merge-2.6 {an instance with mult already set fails} -body {
    merge::netlist "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2"
} -returnCodes error -match glob -result {merge: an instance with mult already set*}

test merge-2.5 {the command fails on a missing file} -body {
    exec [info nameofexecutable] $tool [file join $here cases no_such.spice] \
        [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merge_[pid].spice]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
