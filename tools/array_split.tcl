# How the trim array splits one half of a plate group over its columns,
# for both generators: tools/cmarray_sch.tcl (the schematic) and
# layout/dauclockref_core.tcl (the drawing). LVS holds them to each other,
# so they share this one split.

# Cell counts of the columns that hold one half: as few columns of at most
# rows cells as hold it, split evenly (C0's 21 cells as 7, 7 and 7). A
# greedy split left C0's last column with five cells, and a switch of five
# 0.42 um fingers has no model bin in sign-off's scaled netlists.
proc splitColumns {cells rows} {
    set parts [expr {($cells + $rows - 1) / $rows}]
    set out {}
    for {set index 0} {$index < $parts} {incr index} {
        lappend out [expr {$cells / $parts + ($index < $cells % $parts)}]
    }
    return $out
}
