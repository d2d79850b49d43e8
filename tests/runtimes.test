package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools runtimes.tcl]

set scratchFolder [makeDirectory runtimes_scratch]

# A run folder whose command line is written at START and whose other
# files at the times given.
proc run_folder {out bench run start command {others {}}} {
    set folder [file join $out spec $bench $run]
    file mkdir $folder
    set path [file join $folder $command]
    close [open $path w]
    file mtime $path $start
    foreach {name time} $others {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path $time
    }
}

test runtimes-1.1 {a deck run and two command runs: totals and the longest, in either order} -body {
    set out [file join $::scratchFolder known]
    run_folder $out clock tt 1000 run.log.cmd {run.sp 1000 run.log 1040 post.log 1045}
    run_folder $out trim tt_a 2000 command.log.cmd {trim.sp 2001 command.log 2300}
    run_folder $out trim tt_b 3000 command.log.cmd {trim.sp 3001 command.log 3100}
    runtimes::benches $out
} -result {clock {1 45 45 tt} trim {2 400 300 tt_a}}

test runtimes-1.2 {the longest run is found whatever the order of the folders} -body {
    set out [file join $::scratchFolder swapped]
    run_folder $out trim tt_a 2000 command.log.cmd {command.log 2100}
    run_folder $out trim tt_b 3000 command.log.cmd {command.log 3300}
    runtimes::benches $out
} -result {trim {2 400 300 tt_b}}

test runtimes-1.3 {the report adds every bench} -body {
    set report [runtimes::report [file join $::scratchFolder known]]
    regexp -line {^all\s+(\d+)$} $report -> sum
    set sum
} -result 445

test runtimes-2.1 {a missing folder fails} -body {
    runtimes::benches [file join $::scratchFolder nothing]
} -returnCodes error -match glob -result {runtimes: no spec folder*}

test runtimes-2.2 {a run folder without a command line fails} -body {
    set out [file join $::scratchFolder garbled]
    run_folder $out clock tt 1000 run.log {post.log 1010}
    runtimes::benches $out
} -returnCodes error -match glob -result {runtimes: no command line*}

test runtimes-2.3 {a spec folder with no runs fails} -body {
    set out [file join $::scratchFolder empty]
    file mkdir [file join $out spec clock]
    runtimes::benches $out
} -returnCodes error -match glob -result {runtimes: no runs*}

test runtimes-3.1 {the command prints the table of each folder} -body {
    exec [info nameofexecutable] [file join [file dirname $here] tools runtimes.tcl] \
        [file join $::scratchFolder known]
} -match regexp -result {trim\s+2\s+400\s+300\s+tt_a\nall\s+445$}

test runtimes-3.2 {the command fails on a folder it cannot read, and without one} -body {
    set tool [file join [file dirname $here] tools runtimes.tcl]
    list [catch {exec [info nameofexecutable] $tool [file join $::scratchFolder nothing]}] \
        [catch {exec [info nameofexecutable] $tool}]
} -result {1 1}

cleanupTests
