package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches lib parts.tcl]

# A fresh folder for each test, all under one that is removed at the end.
set scratchFolder [makeDirectory parts_scratch]
proc scratch {} {
    global scratchFolder
    set folder [file join $scratchFolder [incr ::scratchCount]]
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc header {temp vdd seed} {
    return "* tt temp=$temp vdd=$vdd sample 3\n.option seed=$seed trtol=1\n.temp $temp\n.param vdd=$vdd\n"
}

# KEY

test key-same-part {two points of one part give one key} -body {
    set folder [scratch]
    set netlist [write $folder/cells.spice "X1 A B cell\n"]
    set cold [parts::key [write $folder/cold.spice [header -40 1.62 3]] [list $netlist]]
    set trim [parts::key [write $folder/trim.spice [header 27 1.8 3]] [list $netlist]]
    expr {$cold eq $trim}
} -result 1

test key-other-sample {another seed is another part} -body {
    set folder [scratch]
    set netlist [write $folder/cells.spice "X1 A B cell\n"]
    set one [parts::key [write $folder/a.spice [header 27 1.8 3]] [list $netlist]]
    set other [parts::key [write $folder/b.spice [header 27 1.8 4]] [list $netlist]]
    expr {$one ne $other}
} -result 1

test key-other-netlist {a changed netlist is another part} -body {
    set folder [scratch]
    set head [write $folder/h.spice [header 27 1.8 3]]
    set one [parts::key $head [list [write $folder/a.spice "X1 A B cell\n"]]]
    set other [parts::key $head [list [write $folder/b.spice "X1 A C cell\n"]]]
    expr {$one ne $other}
} -result 1

test key-missing-file {a missing file fails} -body {
    set folder [scratch]
    parts::key [write $folder/h.spice [header 27 1.8 3]] [list $folder/none.spice]
} -returnCodes error -match glob -result {parts: no such file*}

# TAKE AND KEEP

test take-claim-then-wait {the first run claims, the second waits and then goes alone} -body {
    set folder [scratch]
    list [parts::take $folder k1 3 0] [parts::take $folder k1 3 0]
} -result {claimed alone}

test take-record {a kept record is found, with its code and frequency} -body {
    set folder [scratch]
    parts::take $folder k2 1 0
    parts::keep $folder k2 [dict create code 19 freq 1999612.0 runs 3 run a lines {}]
    lassign [parts::take $folder k2 1 0] status record
    list $status [dict get $record code] [dict get $record freq] [file exists $folder/k2.claim]
} -result {found 19 1999612.0 0}

test take-after-failure {a released claim with no record is claimed again} -body {
    set folder [scratch]
    parts::take $folder k3 1 0
    parts::release $folder k3
    parts::take $folder k3 1 0
} -result claimed

test take-garbled {a garbled record fails} -body {
    set folder [scratch]
    write $folder/k4.record "code nineteen freq"
    parts::take $folder k4 1 0
} -returnCodes error -match glob -result {parts: the record * is garbled}

test take-no-frequency {a record without a positive frequency fails} -body {
    set folder [scratch]
    write $folder/k5.record "code 19 freq -2e6"
    parts::take $folder k5 1 0
} -returnCodes error -match glob -result {parts: the record * holds no code and frequency}

removeDirectory parts_scratch
cleanupTests
