package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools plots.tcl]
set cases [file join $here cases]
set run [file join $cases plots_run]

# CASE plots_run
# A made-up run folder. The trim bench's freq_mhz at each point is
# 2 + corner/100 + supply/1000 + temperature/10000 MHz and its duty_pct
# 50 + corner + supply/10 + temperature/100 %, where corner counts tt,
# ss_cold, ff_hot from 1, supply counts 1.62, 1.98 from 1 and temperature
# counts -40, 27, 85 from 1. The sweep gives base - 0.01 * code MHz, with
# base 2.6, 2.4 and 3.0 MHz at tt, ss_cold and ff_hot.

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    plots_test_[pid]]
file mkdir $scratch

proc copy_run {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file copy $::run $copy
    return $copy
}

proc trim_log {corner temp vdd} {
    file join $::run spec trim [plots::point $corner $temp $vdd] command.log
}

# FOLDER NAMES

test point-name {a point is named as signoff names its folder} -body {
    list [plots::point ss_cold -40 1.62] [plots::point tt 27 1.98]
} -result {ss_cold_temp_-40_vdd_1.62 tt_temp_27_vdd_1.98}

test run-folder-missing {a bench that did not run fails with its point} -body {
    plots::run_folder $run trim [plots::point tt 27 1.8]
} -returnCodes error -match glob -result {*no run of bench trim at tt_temp_27_vdd_1.8*}

# FIGURES

test figure-known {figures of one trim point} -body {
    set log [trim_log ss_cold -40 1.62]
    list [plots::figure $log freq_mhz] [plots::figure $log duty_pct] [plots::figure $log code]
} -result {2.0211 52.11 19}

test figure-missing {a figure the log lacks fails} -body {
    plots::figure [trim_log tt 27 1.62] swing_pct
} -returnCodes error -match glob -result {*no figure swing_pct*}

test figure-failed-run {the log of a failed run has no frequency} -body {
    plots::figure [file join $cases plots_trim_failed.log] freq_mhz
} -returnCodes error -match glob -result {*no figure freq_mhz*}

test figure-garbled {a value that is no number fails} -body {
    plots::figure [file join $cases plots_trim_garbled.log] duty_pct
} -returnCodes error -match glob -result {*line 2: freq_mhz is "2.O01", not a number}

test figure-twice {a figure printed twice fails} -body {
    plots::figure [file join $cases plots_trim_twice.log] duty_pct
} -returnCodes error -match glob -result {*line 4: freq_mhz is printed twice}

test figure-no-log {a missing log fails} -body {
    plots::figure [file join $cases plots_none.log] freq_mhz
} -returnCodes error -match glob -result {*no log*}

# SWEEP

test sweep-known {every code in order} -body {
    set freqs [plots::sweep_codes [file join $run spec sweep ss_cold command.log]]
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs 12] [lindex $freqs end]
} -result {64 2.400000 2.280000 1.770000}

test sweep-settled {lines that give the periods to settle read the same} -body {
    set freqs [plots::sweep_codes [file join $cases plots_sweep_settled.log]]
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs 40] [lindex $freqs end]
} -result {64 2.600000 2.200000 1.970000}

test sweep-trailer-garbled {a line whose period count does not parse fails} -body {
    plots::sweep_codes [file join $cases plots_sweep_trailer.log]
} -returnCodes error -match glob -result {*line 41 is not a code and a frequency*}

test sweep-short {a missing code fails} -body {
    plots::sweep_codes [file join $cases plots_sweep_short.log]
} -returnCodes error -match glob -result {*lacks 1 codes, the first is 17}

test sweep-garbled {a code line that does not parse fails} -body {
    plots::sweep_codes [file join $cases plots_sweep_garbled.log]
} -returnCodes error -match glob -result {*line 14 is not a code and a frequency*}

test sweep-twice {a code given twice fails} -body {
    plots::sweep_codes [file join $cases plots_sweep_twice.log]
} -returnCodes error -match glob -result {*code 5 is given twice}

test sweep-no-log {a missing log fails} -body {
    plots::sweep_codes [file join $cases plots_none.log]
} -returnCodes error -match glob -result {*no log*}

# TRIM GRID

test trim-grid-freq {rows of temperature, columns of corner and supply} -body {
    plots::trim_grid $run freq_mhz
} -result {{-40 2.0111 2.0121 2.0211 2.0221 2.0311 2.0321} {27 2.0112 2.0122 2.0212 2.0222 2.0312 2.0322} {85 2.0113 2.0123 2.0213 2.0223 2.0313 2.0323}}

test trim-grid-duty {duty at 27 C} -body {
    lindex [plots::trim_grid $run duty_pct] 1
} -result {27 51.12 51.22 52.12 52.22 53.12 53.22}

test trim-grid-missing-point {a point without its run fails and is named} -setup {
    set copy [copy_run missing_point]
    file delete -force [file join $copy spec trim [plots::point ff_hot 85 1.98]]
} -body {
    plots::trim_grid $copy freq_mhz
} -returnCodes error -match glob -result {*no run of bench trim at ff_hot_temp_85_vdd_1.98*}

test trim-grid-garbled-point {a garbled log at one point fails} -setup {
    set copy [copy_run garbled_point]
    file copy -force [file join $cases plots_trim_garbled.log] \
        [file join $copy spec trim [plots::point tt 27 1.62] command.log]
} -body {
    plots::trim_grid $copy duty_pct
} -returnCodes error -match glob -result {*not a number}

# START-UP TABLE

test startup-known {time in us, VDD, EN and CLK in V, bias in nA} -body {
    lmap column [plots::startup_trace [file join $run spec startup tt startup.txt]] {
        lmap value $column {format %.4g $value}
    }
} -result {{0 5 10 20} {0 0.9 1.8 1.8} {0 0.3 1.7 1.75} {0 0 1.8 0} {0 100 500 498}}

test startup-no-bias {a table without the bias current fails} -body {
    plots::startup_trace [file join $cases plots_startup_nobias.txt]
} -returnCodes error -match glob -result {*no vector "@m.xdut.xbias*}

test startup-no-table {a missing table fails} -body {
    plots::startup_trace [file join $cases plots_none.txt]
} -returnCodes error -match glob -result {*no such file*}

# VERDICT

test verdict-report {the verdict and date of a sign-off run} -setup {
    set copy [copy_run verdict]
    file mtime [file join $copy report.json] [clock scan "2026-12-24 12:00" -gmt 1]
} -body {
    plots::verdict $copy
} -result {SIGNOFF OPEN dauclockref, 2026-12-24}

test verdict-sim {a folder of signoff sim gives its date} -setup {
    set copy [copy_run sim_output]
    file delete [file join $copy report.json]
    file mtime [file join $copy spec values.csv] [clock scan "2026-12-23 08:00" -gmt 1]
} -body {
    plots::verdict $copy
} -result {signoff sim output sim_output, 2026-12-23}

test verdict-garbled {a report that is not JSON fails} -setup {
    set copy [copy_run garbled_report]
    file copy -force [file join $cases plots_report_garbled.json] [file join $copy report.json]
} -body {
    plots::verdict $copy
} -returnCodes error -match glob -result {*is not JSON*}

test verdict-no-verdict {a report without a verdict fails} -setup {
    set copy [copy_run no_verdict]
    file copy -force [file join $cases plots_report_noverdict.json] [file join $copy report.json]
} -body {
    plots::verdict $copy
} -returnCodes error -match glob -result {*holds no verdict}

test verdict-empty {a folder with neither report nor values fails} -setup {
    file mkdir [file join $scratch empty]
} -body {
    plots::verdict [file join $scratch empty]
} -returnCodes error -match glob -result {*holds neither report.json nor spec/values.csv}

test verdict-no-folder {a missing run folder fails} -body {
    plots::verdict [file join $scratch none]
} -returnCodes error -match glob -result {*no run folder*}

# COMMAND LINE

test main-missing-run {a data plot from a missing run fails before drawing} -body {
    plots::main [list -out [file join $scratch out] [file join $scratch none] trim_temp]
} -returnCodes error -match glob -result {*no run folder*}

test main-unknown-plot {an unknown argument fails with the usage} -body {
    plots::main [list $run nyquist]
} -returnCodes error -match glob -result {usage: *}

file delete -force $scratch

cleanupTests
