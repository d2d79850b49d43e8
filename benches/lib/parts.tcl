package require Tcl 8.6
package require sha1

# PART RECORDS
# A part (one corner and one mismatch sample) is trimmed once, at 27 C and
# 1.8 V, and then measured at every point, as a tester reads back the
# fuses. The runs of one sign-off run that hold the same part share its
# record in a folder beside their run folders: the first run of a part
# claims it, searches and keeps the code; the others wait for the record
# and read it. A run that finds the claim gone with no record (its searcher
# failed), or still waits after the last poll, searches itself.

namespace eval parts {
    namespace export key take keep release
    variable polls 300      ;# waits for another run's search, at most (10 min)
    variable pause 2000     ;# ms between polls
}

# The part's name: a hash of the run's header without the lines that only
# name its point (the title, .temp and the vdd parameter), and of every
# file that shapes the search (netlists, decks, the bench's scripts).
proc parts::key {header files} {
    set text {}
    foreach line [split [read_file $header] \n] {
        if {[regexp -nocase {^\s*(\*|\.temp\s|\.param\s+vdd\s*=)} $line]} {
            continue
        }
        append text $line \n
    }
    foreach file $files {
        append text "== [file tail $file]\n" [read_file $file]
    }
    return [sha1::sha1 -hex $text]
}

proc parts::read_file {path} {
    if {![file isfile $path]} {
        error "parts: no such file \"$path\""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Returns {found RECORD}, {claimed}, or {alone} when neither a record nor
# a claim came within the polls.
proc parts::take {folder key {polls ""} {pause ""}} {
    if {$polls eq ""} {
        set polls $parts::polls
    }
    if {$pause eq ""} {
        set pause $parts::pause
    }
    file mkdir $folder
    set record [file join $folder $key.record]
    set claim [file join $folder $key.claim]
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {[file exists $record]} {
            return [list found [load $record]]
        }
        if {![catch {open $claim {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            return [list claimed]
        }
        after $pause
    }
    return [list alone]
}

proc parts::load {path} {
    set record [string trim [read_file $path]]
    if {[catch {dict size $record}] || ![dict exists $record code] || ![dict exists $record freq]} {
        error "parts: the record \"$path\" is garbled"
    }
    set code [dict get $record code]
    set freq [dict get $record freq]
    if {![string is integer -strict $code] || $code < 0
            || ![string is double -strict $freq] || $freq <= 0} {
        error "parts: the record \"$path\" holds no code and frequency"
    }
    return $record
}

# Keeps the record (whole, by renaming) and lifts the claim.
proc parts::keep {folder key record} {
    set path [file join $folder $key.record]
    set partial $path.[pid]
    set channel [open $partial w]
    puts $channel $record
    close $channel
    file rename -force $partial $path
    release $folder $key
}

proc parts::release {folder key} {
    file delete -force [file join $folder $key.claim]
}
