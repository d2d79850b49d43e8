# Writes the calibration record, doc/calibration.rst, from the model
# parameters that the records configuration's modelfit runs leave:
#   tclsh tools/records.tcl ?RUN_FOLDER? ?OUTPUT?
# RUN_FOLDER defaults to build/records (from `make records`).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib model.tcl]

set run [file normalize [lindex [concat $argv build/records] 0]]
set output [lindex [concat [lrange $argv 1 end] doc/calibration.rst] 0]
set work [file join $root build records_model]
file mkdir $work
set target 2e6
set parts 200
set seed 1

proc read_params {path} {
    set params [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "records: $path: cannot read \"$line\""
        }
        dict set params $name $value
    }
    close $channel
    return $params
}

# FITTED POINTS
set points [dict create]
foreach path [glob -nocomplain -directory [file join $run spec modelfit] */model_params.txt] {
    set folder [file tail [file dirname $path]]
    if {![regexp {^(\w+?)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $folder -> corner temp vdd]} {
        error "records: run folder $folder names no corner, temperature and supply"
    }
    set key [list [expr {int(round($temp))}] [expr {$vdd + 0.0}]]
    dict set points $corner $key [read_params $path]
}
foreach corner {tt ss_cold ff_hot} {
    if {![dict exists $points $corner]} {
        error "records: no modelfit runs of $corner under $run"
    }
}

# DRIFT AND TRIM CODE PER CORNER
set laws [dict create]
set lines {}
foreach corner {tt ss_cold ff_hot} {
    set law [model::drift_fit [dict get $points $corner]]
    dict set laws $corner $law
    lappend lines [join [concat $corner [lmap name $model::partFields {
        format %.10g [dict get $law $name]}]] " "]
}
set channel [open [file join $work corners.txt] w]
puts $channel [join $lines \n]
close $channel
set searched [model::icarus $work corners \
    [list $root/model/dauclockref_model.sv $root/rtl/dauclockref_trim.sv $root/tb/dauclockref_spread_tb.sv] \
    [list +parts=[file join $work corners.txt]]]

# GRID
# The model at each corner's own trim code, every 5 C and 30 mV, and at
# the four ends of the grid the law fitted there on transistors.
set gridRows {}
set endRows {}
foreach corner {tt ss_cold ff_hot} {
    set law [dict get $laws $corner]
    set code [dict get [model::read_part $searched $corner] code]
    set params [file join $work $corner.txt]
    model::write_params $params $law
    set grid [model::read_grid [model::icarus $work grid_$corner \
        [list $root/model/dauclockref_model.sv $root/benches/model_grid.sv] \
        [list +code=$code +dauclockref_model=$params]]]
    set errors [lmap point $grid {expr {([lindex $point 2] / $target - 1) * 100}}]
    set low [tcl::mathfunc::min {*}$errors]
    set high [tcl::mathfunc::max {*}$errors]
    set at27 [expr {(500e6 / [model::half_period_at $law $code 27 1.8] / $target - 1) * 100}]
    lappend gridRows [list $corner $code [format %+.2f $at27] [format %+.2f $low] [format %+.2f $high]]
    foreach key {{-40 1.62} {-40 1.98} {85 1.62} {85 1.98}} {
        if {![dict exists $points $corner $key]} {
            continue
        }
        lassign $key temp vdd
        set transistor [model::half_period [dict get $points $corner $key] $code]
        set predicted [model::half_period_at $law $code $temp $vdd]
        lappend endRows [list $corner $temp $vdd \
            [format %+.2f [expr {(500e6 / $transistor / $target - 1) * 100}]] \
            [format %+.2f [expr {(500e6 / $predicted / $target - 1) * 100}]]]
    }
}

# SPREAD
proc spread {sigma {position ""}} {
    global laws parts seed work root
    set lines [model::spread_parts [dict get $laws tt] [dict get $laws ss_cold] \
        [dict get $laws ff_hot] $parts $seed $sigma $position]
    set text {}
    # Icarus runs a few dozen parts at a time to keep its memory small.
    for {set first 0} {$first < [llength $lines]} {incr first 50} {
        set path [file join $work spread.txt]
        set channel [open $path w]
        puts $channel [join [lrange $lines $first [expr {$first + 49}]] \n]
        close $channel
        append text [model::icarus $work spread [list $root/model/dauclockref_model.sv \
            $root/rtl/dauclockref_trim.sv $root/tb/dauclockref_spread_tb.sv] [list +parts=$path]] \n
    }
    return [model::spread_summary $text 1.0]
}
set spreadRows {}
foreach {process position sigma} {spread "" 0.055 spread "" 0.015 ss_cold -1 0.055 ff_hot 1 0.055
        ss_cold -1 0.015 ff_hot 1 0.015} {
    set summary [spread $sigma $position]
    set count [dict get $summary parts]
    lappend spreadRows [list $process [format %.1f%% [expr {$sigma * 100}]] $count \
        [format %.1f%% [expr {100.0 * [dict get $summary outside] / $count}]] \
        [format %.1f%% [expr {100.0 * [dict get $summary failed] / $count}]] \
        [format %.1f%% [expr {100.0 * ([dict get $summary outside] - [dict get $summary flagged_outside]) / $count}]] \
        [format %+.2f%% [dict get $summary worst_pct]]]
}

# REPORT
# The drift terms are fitted at 27 C and the two other temperatures at
# 1.8 V and at the two supplies at 27 C. Where the records hold block runs
# at the ends of the grid too, the drifted law is held against them.
proc ends {rows} {
    if {[llength $rows] == 0} {
        return "The records hold no block runs at the ends of the grid (-40 and 85 C
at 1.62 and 1.98 V), so the drift terms' product form is not held against
transistor runs there."
    }
    return "At the ends of the grid the drifted law is held against the law
fitted there on its own:

[table {{corner {temp (C)} {vdd (V)} {law fitted there} {drift terms}}} $rows]"
}

proc table {header rows} {
    set widths {}
    foreach column [lindex $header 0] {
        lappend widths 0
    }
    foreach row [concat $header $rows] {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set out [list $rule]
    foreach row $header {
        lappend out [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend out $rule
    foreach row $rows {
        lappend out [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend out $rule
    return [join $out \n]
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set text "Calibration record
==================

Generated by tools/records.tcl on $date from the modelfit runs in
[file tail $run] (\`make records\`), and not edited by hand. Every figure
is from the real-number model, whose parameters come from the drawn core's
extraction and the array's schematic at each corner and point.

Trimmed frequency over temperature and supply
---------------------------------------------

Each corner is trimmed on the model at 27 C and 1.8 V by the search logic,
then the model runs that code from -40 to 85 C in steps of 5 C and from
1.62 to 1.98 V in steps of 30 mV. Errors are against 2.000 MHz.

[table {{corner code {at 27 C, 1.8 V} lowest highest}} $gridRows]

[ends $endRows]

Search over a spread of parts
-----------------------------

$parts parts a set (seed $seed) lie between the corners' laws at 27 C and
1.8 V: a process position, normal with a sigma of a third of the way to
ss_cold or ff_hot and held at the corners (process spread), or held at
one corner, and a mismatch factor on the whole half period. The search logic trims each part on the model. A part is outside
when its trimmed error exceeds 1%; fail is the search's own flag.

[table {{process {mismatch sigma} parts outside {fail raised} {outside, no fail} worst}} $spreadRows]

A sigma of 5.5% is what the sign-off run's 20 mismatch samples give at tt
(trim codes 8 to 35 around 19); 1.5% is the aim for the untrimmed sigma.
"
set channel [open [file join $root $output] w]
puts -nonewline $channel $text
close $channel
puts $text
