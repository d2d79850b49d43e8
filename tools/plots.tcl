package require Tcl 8.6
package require json

set toolsFolder [file dirname [file normalize [info script]]]
source [file join [file dirname $toolsFolder] benches lib bench.tcl]

namespace eval plots {
    variable root [file dirname $::toolsFolder]
    variable corners {tt ss_cold ff_hot}
    variable temps {-40 27 85}              ;# C, points of trimmed_drift and duty_cycle
    variable supplies {1.62 1.98}           ;# V
    variable target 2.0                     ;# MHz
    variable driftLimit 5                   ;# %, trimmed_drift
    variable dutyLimits {45 55}             ;# %, duty_cycle
    variable size 640,400
    variable largest 100000                 ;# bytes a picture may take
    variable names {freq_code trim_temp startup duty_temp core_layout}
    variable colours {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
}

# RUN FOLDERS

# Folder name of one point of a row's grid, as signoff writes it.
proc plots::point {corner temp vdd} {
    return [regsub -all {[^\w.+-]} "$corner temp=$temp vdd=$vdd" _]
}

proc plots::run_folder {run bench point} {
    set folder [file join $run spec $bench $point]
    if {![file isdirectory $folder]} {
        error "plots: no run of bench $bench at $point in $run (no folder spec/$bench/$point)"
    }
    return $folder
}

# The verdict of a sign-off run, or the date of a folder left by signoff
# sim, which writes no report.
proc plots::verdict {run} {
    if {![file isdirectory $run]} {
        error "plots: no run folder $run"
    }
    set report [file join $run report.json]
    if {[file isfile $report]} {
        set channel [open $report]
        set text [read $channel]
        close $channel
        if {[catch {json::json2dict $text} data]} {
            error "plots: $report is not JSON ($data)"
        }
        foreach key {verdict name} {
            if {![dict exists $data $key] || [dict get $data $key] eq ""} {
                error "plots: $report holds no $key"
            }
        }
        set date [clock format [file mtime $report] -format %Y-%m-%d -gmt 1]
        return "SIGNOFF [dict get $data verdict] [dict get $data name], $date"
    }
    set values [file join $run spec values.csv]
    if {![file isfile $values]} {
        error "plots: $run holds neither report.json nor spec/values.csv"
    }
    set date [clock format [file mtime $values] -format %Y-%m-%d -gmt 1]
    return "signoff sim output [file tail [file normalize $run]], $date"
}

# LOGS

# Figures printed as "name = number", by name. A figure printed twice or
# with a value that is no number fails, so a log is never half read.
proc plots::figures {path} {
    if {![file isfile $path]} {
        error "plots: no log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![measure::is_number $value]} {
            error "plots: $path line $number: $name is \"$value\", not a number"
        }
        if {[dict exists $figures $name]} {
            error "plots: $path line $number: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc plots::figure {path name} {
    set figures [figures $path]
    if {![dict exists $figures $name]} {
        error "plots: no figure $name in $path"
    }
    return [dict get $figures $name]
}

# The sweep's frequency at each code, in MHz, from its "code N  F MHz"
# lines, which may go on with the periods it took to settle. Every code
# from 0 to 63 must be there exactly once.
proc plots::sweep_codes {path} {
    if {![file isfile $path]} {
        error "plots: no log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set freqs [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^code\s} $line]} {
            continue
        }
        if {![regexp {^code\s+(\d+)\s+(\S+)\s+MHz(\s+after\s+\d+\s+periods)?\s*$} $line -> code freq]
            || ![measure::is_number $freq] || $freq <= 0} {
            error "plots: $path line $number is not a code and a frequency: \"$line\""
        }
        set code [scan $code %d]
        if {$code > 63} {
            error "plots: $path line $number: code $code is out of range"
        }
        if {[dict exists $freqs $code]} {
            error "plots: $path line $number: code $code is given twice"
        }
        dict set freqs $code $freq
    }
    set missing {}
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $freqs $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "plots: $path lacks [llength $missing] codes, the first is [lindex $missing 0]"
    }
    return [lmap code [lsort -integer [dict keys $freqs]] {dict get $freqs $code}]
}

# The start-up table as columns of time in us, VDD, EN and CLK in V and
# the bias diode's current in nA.
proc plots::startup_trace {path} {
    set table [measure::read_table $path]
    set columns {}
    foreach {name scale} [list time 1e6 v(vdd) 1 v(en) 1 v(clk) 1 $bench::bias 1e9] {
        lappend columns [lmap value [measure::column $table $name] {expr {$value * $scale}}]
    }
    return $columns
}

# Trim bench figure at every corner and point of the trimmed rows, as
# rows of temperature and one value for each corner and supply.
proc plots::trim_grid {run name} {
    variable corners
    variable temps
    variable supplies
    set rows {}
    foreach temp $temps {
        set row [list $temp]
        foreach corner $corners {
            foreach vdd $supplies {
                set folder [run_folder $run trim [point $corner $temp $vdd]]
                lappend row [figure [file join $folder command.log] $name]
            }
        }
        lappend rows $row
    }
    return $rows
}

# GNUPLOT

proc plots::quote {text} {
    return '[string map {' ''} $text]'
}

proc plots::write_data {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::preamble {picture caption} {
    variable size
    return [join [list \
        "set terminal pngcairo noenhanced size $size font 'DejaVu Sans,9'" \
        "set output [quote $picture]" \
        "set grid lc rgb '#d8d8d8'" \
        "set bmargin 5" \
        "set label 100 [quote $caption] at screen 0.01, screen 0.025 left font ',7' tc rgb '#606060'"] \n]
}

proc plots::gnuplot {path script picture} {
    set channel [open $path w]
    puts $channel $script
    close $channel
    file delete -force $picture
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed (Debian package gnuplot-nox)"
    }
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "plots: gnuplot failed on $path: $message"
    }
    check_picture $picture
}

proc plots::check_picture {picture} {
    variable largest
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "plots: no picture written to $picture"
    }
    if {[file size $picture] > $largest} {
        error "plots: $picture takes [file size $picture] bytes, more than $largest"
    }
}

# One line for each corner and supply, with dashed limits. The range
# takes in every point, so that one beyond a limit is still drawn.
proc plots::grid_plot {data rows picture caption ylabel limits} {
    variable corners
    variable supplies
    variable colours
    set lines {}
    set column 2
    foreach corner $corners {
        foreach vdd $supplies dash {1 2} {
            lappend lines "[quote $data] using 1:$column with linespoints lw 1.5 pt 7 ps 0.7\
                dt $dash lc rgb '[dict get $colours $corner]' title '$corner, $vdd V'"
            incr column
        }
    }
    foreach limit $limits {
        lappend lines "$limit with lines dt 3 lw 1.5 lc rgb '#808080' notitle"
    }
    set values [concat $limits {*}[lmap row $rows {lrange $row 1 end}]]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set margin [expr {0.2 * ($high - $low)}]
    return [join [list [preamble $picture $caption] \
        "set xlabel 'temperature (C)'" \
        "set ylabel [quote $ylabel]" \
        "set xrange \[-50:95\]" \
        "set xtics (-40, 0, 27, 85)" \
        "set yrange \[[expr {$low - $margin}]:[expr {$high + $margin}]\]" \
        "set key outside right center font ',8'" \
        "plot [join $lines {, }]"] \n]
}

# PLOTS

proc plots::freq_code {run data picture caption} {
    variable corners
    variable colours
    variable target
    set columns {}
    foreach corner $corners {
        set folder [run_folder $run sweep $corner]
        lappend columns [sweep_codes [file join $folder command.log]]
    }
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        lappend rows [list $code {*}[lmap column $columns {lindex $column $code}]]
    }
    write_data $data "code [join $corners]" $rows

    set lines {}
    foreach corner $corners column {2 3 4} {
        lappend lines "[quote $data] using 1:$column with linespoints lw 1.5 pt 7 ps 0.4\
            lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    lappend lines "$target with lines dt 3 lw 1.5 lc rgb '#808080' title '2.000 MHz'"
    gnuplot [file rootname $data].gp [join [list [preamble $picture $caption] \
        "set xlabel 'CODE'" \
        "set ylabel 'untrimmed frequency (MHz)'" \
        "set xrange \[0:63\]" \
        "set xtics 8" \
        "set key top right" \
        "plot [join $lines {, }]"] \n] $picture
}

proc plots::trim_temp {run data picture caption} {
    variable target
    variable driftLimit
    set rows [trim_grid $run freq_mhz]
    write_data $data "temp [grid_header]" $rows
    set limits [list [expr {$target * (1 - $driftLimit / 100.0)}] \
        [expr {$target * (1 + $driftLimit / 100.0)}]]
    gnuplot [file rootname $data].gp [grid_plot $data $rows $picture $caption "trimmed frequency (MHz)" $limits] $picture
}

proc plots::duty_temp {run data picture caption} {
    variable dutyLimits
    set rows [trim_grid $run duty_pct]
    write_data $data "temp [grid_header]" $rows
    gnuplot [file rootname $data].gp [grid_plot $data $rows $picture $caption "duty cycle (%)" $dutyLimits] $picture
}

proc plots::grid_header {} {
    variable corners
    variable supplies
    set names {}
    foreach corner $corners {
        foreach vdd $supplies {
            lappend names ${corner}_$vdd
        }
    }
    return [join $names]
}

proc plots::startup {run data picture caption} {
    set folder [run_folder $run startup tt]
    lassign [startup_trace [file join $folder startup.txt]] times vdd en clk bias
    write_data $data "time_us vdd_v en_v clk_v bias_na" [lmap time $times supply $vdd enable $en \
        out $clk current $bias {list $time $supply $enable $out $current}]
    gnuplot [file rootname $data].gp [join [list [preamble $picture $caption] \
        "set xlabel 'time (us)'" \
        "set ylabel 'VDD, EN, CLK (V)'" \
        "set y2label 'bias current (nA)'" \
        "set yrange \[-0.1:2.3\]" \
        "set autoscale xfix" \
        "set y2range \[0:*\]" \
        "set ytics nomirror" \
        "set y2tics" \
        "set key top left horizontal" \
        "plot [quote $data] using 1:4 with lines lw 1 lc rgb '#1f77b4' title 'CLK',\
            [quote $data] using 1:2 with lines lw 2 lc rgb '#202020' title 'VDD',\
            [quote $data] using 1:3 with lines lw 1.5 dt 2 lc rgb '#2ca02c' title 'EN',\
            [quote $data] using 1:5 axes x1y2 with lines lw 2 lc rgb '#d62728' title 'bias'"] \n] $picture
}

proc plots::core_layout {picture} {
    variable root
    set layout [file join $root build layout dauclockref_core.gds]
    if {![file isfile $layout]} {
        error "plots: no layout $layout (make layout draws it)"
    }
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "plots: PYTHON_EXE is not set, and the layout picture needs its klayout module"
    }
    set date [clock format [file mtime $layout] -format %Y-%m-%d -gmt 1]
    set caption "build/layout/dauclockref_core.gds, $date, generated by tools/plots.tcl"
    file delete -force $picture
    if {[catch {exec $::env(PYTHON_EXE) [file join $root tools core_picture.py] \
            $layout $picture $caption 2>@1} message]} {
        error "plots: the layout picture failed: $message"
    }
    check_picture $picture
}

# MAIN

proc plots::main {arguments} {
    variable root
    variable names
    set out [file join $root doc plots]
    set run [file join $root build signoff dauclockref]
    set chosen {}
    set runGiven 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {$argument eq "-out"} {
            if {[llength $arguments] == 0} {
                error "plots: -out needs a folder"
            }
            set arguments [lassign $arguments out]
        } elseif {$argument in $names} {
            lappend chosen $argument
        } elseif {!$runGiven && ![string match -* $argument]} {
            set run $argument
            set runGiven 1
        } else {
            error "usage: tclsh tools/plots.tcl ?-out FOLDER? ?RUN_FOLDER? ?[join $names |] ...?"
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $names
    }

    if {[llength [lsearch -all -inline -not -exact $chosen core_layout]] > 0} {
        set caption "[verdict $run], generated by tools/plots.tcl"
    }
    set data [file join $root build plots]
    file mkdir $out $data
    foreach name $chosen {
        set picture [file join $out $name.png]
        if {$name eq "core_layout"} {
            core_layout $picture
        } else {
            $name $run [file join $data $name.dat] $picture $caption
        }
        puts "$picture  [file size $picture] bytes"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
