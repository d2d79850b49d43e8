package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Every test file runs in its own tclsh, and its counts are read from the
# summary line that tcltest prints. A file that stops before that line,
# or exits with an error, counts as one failed test so the totals never
# read clean.
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts $name
    set counted 0
    set pipe [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> filePassed fileSkipped fileFailed]} {
            incr passed $filePassed
            incr skipped $fileSkipped
            incr failed $fileFailed
            set counted 1
        }
        puts $line
    }
    if {[catch {close $pipe} message] || !$counted} {
        if {$counted} {
            puts "$name exited with an error: $message"
        } else {
            puts "$name did not finish"
        }
        incr failed
    }
}

# SUMMARY
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
