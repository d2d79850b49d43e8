lassign $argv name path
set fd [open $path]
set lines [split [read $fd] \n]
close $fd

set errors {}
set inside 0
set found 0
set number 0
foreach line $lines {
    incr number
    if {[string match {*IS MISSING*} $line]} {
        lappend errors "line $number: symbol not found"
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set word [string tolower [lindex $words 0]]
    if {$word eq "" || [string index $word 0] in {* +}} {
        continue
    }
    switch -- $word {
        .subckt {
            if {$inside} {
                lappend errors "line $number: nested .subckt"
            }
            set inside 1
            if {[lindex $words 1] eq $name} {
                incr found
            }
        }
        .ends {
            if {!$inside} {
                lappend errors "line $number: .ends without .subckt"
            }
            set inside 0
        }
        default {
            if {[string index $word 0] eq "."} {
                lappend errors "line $number: $word card"
            } elseif {!$inside} {
                lappend errors "line $number: device outside the subcircuit"
            }
        }
    }
}
if {$inside} {
    lappend errors ".subckt not closed"
}
if {$found != 1} {
    lappend errors "expected one .subckt $name, found $found"
}

foreach error $errors {
    puts stderr "$path: $error"
}
exit [expr {[llength $errors] > 0}]
