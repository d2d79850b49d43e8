# runtimes.tcl: each bench's run time in a sign-off run folder, from the
# files of its runs.
#
#   tclsh tools/runtimes.tcl OUT [OUT ...]
#
# OUT is a folder that `signoff run` or `signoff sim` wrote (--out). A run
# starts when signoff writes its command line (run.log.cmd or
# command.log.cmd) and ends with the last file written in its folder.

package require Tcl 8.6

namespace eval runtimes {}

# Start and end of one run folder, in seconds.
proc runtimes::span {folder} {
    set commands [glob -nocomplain -directory $folder -types f *.cmd]
    if {[llength $commands] == 0} {
        error "runtimes: no command line in \"$folder\""
    }
    set start [tcl::mathfunc::min {*}[lmap file $commands {file mtime $file}]]
    set end $start
    foreach file [glob -nocomplain -directory $folder -types f *] {
        set end [expr {max($end, [file mtime $file])}]
    }
    return [list $start $end]
}

# Runs, total and longest run time, and the longest run's name, by bench.
proc runtimes::benches {out} {
    set spec [file join $out spec]
    if {![file isdirectory $spec]} {
        error "runtimes: no spec folder in \"$out\""
    }
    set result [dict create]
    foreach benchFolder [lsort [glob -nocomplain -directory $spec -types d *]] {
        set runs 0
        set total 0
        set longest -1
        set longestRun ""
        foreach runFolder [lsort [glob -nocomplain -directory $benchFolder -types d *]] {
            lassign [span $runFolder] start end
            set seconds [expr {$end - $start}]
            incr runs
            incr total $seconds
            if {$seconds > $longest} {
                set longest $seconds
                set longestRun [file tail $runFolder]
            }
        }
        if {$runs > 0} {
            dict set result [file tail $benchFolder] [list $runs $total $longest $longestRun]
        }
    }
    if {[dict size $result] == 0} {
        error "runtimes: no runs in \"$spec\""
    }
    return $result
}

proc runtimes::report {out} {
    set lines [list "run times in $out (s)" \
        [format "%-12s %5s %8s %8s  %s" bench runs total longest "longest run"]]
    set sum 0
    dict for {bench record} [benches $out] {
        lassign $record runs total longest run
        lappend lines [format "%-12s %5d %8d %8d  %s" $bench $runs $total $longest $run]
        incr sum $total
    }
    lappend lines [format "%-12s %5s %8d" all "" $sum]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tools/runtimes.tcl OUT \[OUT ...\]"
        exit 2
    }
    foreach out $argv {
        if {[catch {puts [runtimes::report $out]} message]} {
            puts stderr $message
            exit 1
        }
    }
}
