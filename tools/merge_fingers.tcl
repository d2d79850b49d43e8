# merge_fingers.tcl: one instance with m and mult for the parallel fingers
# of a flat extracted netlist.
#
#   tclsh tools/merge_fingers.tcl IN OUT

package require Tcl 8.6

namespace eval merge {}

# A line's words, with continuation lines joined first.
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge::is_mosfet {words} {
    return [expr {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 6
        && [regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $words 5]]}]
}

# Parameters as a dict, in lower case; a word that is not name=value fails.
proc merge::parameters {words line} {
    set params [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "merge: cannot read \"$word\" in: $line"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

# Magic writes every finger as a device of its own, which slows ngspice
# about threefold on the trim array. Fingers with the same gate, bulk,
# model, w and l between the same two nodes (either way round) become one
# instance with m, their junction areas shared out so that m times each is
# Magic's sum. The kit's mismatch scales with 1/sqrt(l w mult) and m does
# not reach it, so mult is set to the same count.
proc merge::netlist {text} {
    set order {}
    set groups [dict create]
    set out {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![is_mosfet $words]} {
            lappend out [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set params [parameters [lrange $words 6 end] $line]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "merge: no $key in: $line"
            }
        }
        foreach key {ad pd as ps} {
            if {![dict exists $params $key]} {
                dict set params $key 0
            }
            if {![string is double -strict [dict get $params $key]]} {
                error "merge: $key is not a number in: $line"
            }
        }
        foreach key {m mult} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "merge: an instance with $key already set: $line"
            }
        }
        set others [dict remove $params ad pd as ps w l m mult]
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk $ends [dict get $params w] [dict get $params l] $others]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name count 0 \
                areas [dict create] perimeters [dict create]]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {node area perimeter} [list $drain ad pd $source as ps] {
            dict set group areas $node [expr {[dict_or_zero [dict get $group areas] $node] \
                + [dict get $params $area]}]
            dict set group perimeters $node [expr {[dict_or_zero [dict get $group perimeters] $node] \
                + [dict get $params $perimeter]}]
        }
        dict set groups $key $group
    }

    set lines {}
    set merged 0
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign $value model gate bulk ends w l others
        set group [dict get $groups $value]
        set count [dict get $group count]
        incr merged [expr {$count - 1}]
        lassign $ends first second
        # A shorted dummy has one node at both ends, which holds the areas
        # of both, so each end takes half.
        set share [expr {$first eq $second ? 2.0 * $count : double($count)}]
        set words [list [dict get $group name] $first $gate $second $bulk $model]
        foreach {node area perimeter} [list $first ad pd $second as ps] {
            lappend words [format "%s=%.6g" $area \
                [expr {[dict_or_zero [dict get $group areas] $node] / $share}]]
            lappend words [format "%s=%.6g" $perimeter \
                [expr {[dict_or_zero [dict get $group perimeters] $node] / $share}]]
        }
        dict for {key val} $others {
            lappend words "$key=$val"
        }
        lappend words w=$w l=$l m=$count mult=$count
        lappend lines [join $words]
    }
    return [list [join $lines \n] $merged]
}

proc merge::dict_or_zero {d key} {
    if {[dict exists $d $key]} {
        return [dict get $d $key]
    }
    return 0.0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN OUT"
        exit 2
    }
    lassign $argv in out
    set channel [open $in r]
    set text [read $channel]
    close $channel
    if {[catch {merge::netlist $text} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result netlist merged
    set channel [open $out w]
    puts $channel "* generated by tools/merge_fingers.tcl from $in: parallel fingers as one instance with m and mult"
    puts -nonewline $channel $netlist
    close $channel
    puts "merge: $merged fingers merged into the instances of [file tail $out]"
}
