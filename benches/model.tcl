source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]

# With the argument "fit" the bench stops after the block runs and leaves
# the fitted parameters in its run folder, for the records made outside CI.
set mode [lindex $argv 0]
if {$mode ni {"" fit}} {
    error "model bench: unknown mode \"$mode\""
}

# Codes count as settled when two successive periods agree within 0.05%,
# where the sweep and trim benches ask 0.02%: the replica loop's creep
# then leaves about 0.08%, against a model held to 0.3% near the trim
# code, and each code takes fewer periods.
set bench::agree 5e-4

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set temp [bench::setting temp]
set sa v(xdut.xcore.sa)
set sb v(xdut.xcore.sb)
set vectors [list v(clk) $bench::bias $sa $sb]

# The period law, for the first guess of each code's period.
proc estimate {period from to} {
    return [expr {$period * ($bench::offset + $to) / ($bench::offset + $from)}]
}

# Codes stepped in one transient, each followed until it settles. Without
# LAST (the code and period where a running transient stands) the
# transient starts from the operating point, and its first code settles as
# a first code does.
proc stepped {session codes {last ""}} {
    global vdd
    set periods [dict create]
    if {$last eq ""} {
        set previous [lindex $codes 0]
        set codes [lrange $codes 1 end]
        dict set periods $previous [bench::first_code $session $previous $vdd 0.5e-6]
        set period [dict get $periods $previous period]
    } else {
        lassign $last previous period
    }
    foreach code $codes {
        set result [bench::step_code $session $code $vdd [estimate $period $previous $code]]
        set period [dict get $result period]
        dict set periods $code $result
        set previous $code
    }
    return $periods
}

set deck [bench::macro_deck [file join $folder model.sp] "dauclockref model bench" code=0]
set session [bench::open_session $deck]
spice::do $session "save [join $vectors]"

# BLOCK RUNS
# The macro at the fit codes and the check code, in one transient.
set fit [stepped $session [concat $model::fitCodes [list $model::checkCode]]]
set halves [dict create]
dict for {code result} $fit {
    dict set halves $code [expr {[dict get $result period] * 0.5e9}]
    puts [format "fit: code %2d  %.6f MHz  after %d periods" $code \
        [expr {[dict get $result freq] / 1e6}] [dict get $result periods]]
}

# Bias current and source levels over the settled periods of code 0.
set table [bench::table $session [file join $folder fit.txt] $vectors]
set times [measure::column $table time]
set zero [dict get $fit 0]
set from [lindex [dict get $zero rises] end-2]
set to [lindex [dict get $zero rises] end]
set bias [measure::average $times [measure::column $table $bench::bias] $from $to]
set levelA [measure::column $table $sa]
set levelB [measure::column $table $sb]
set middle [expr {([measure::average $times $levelA $from $to] \
    + [measure::average $times $levelB $from $to]) / 2.0}]
lassign [bench::slice $times $levelA $from $to] window windowA
lassign [bench::slice $times $levelB $from $to] window windowB
set ramp [tcl::mathfunc::max {*}[lmap a $windowA b $windowB {expr {abs($a - $b)}}]]

# The array alone, its sources held apart by the largest voltage of the
# ramp: the current that its off switches take from the timing nodes with
# every bit off, then the capacitance that each source node sees at
# 100 kHz with the other one held, at each of the array codes.
set arrayDeck [file join $folder array.sp]
set lines [list "* dauclockref model bench, trim array alone" \
    ".include \"[bench::setting header]\"" \
    ".include \"[bench::setting netlist]\"" \
    [format "VSA SA 0 dc %.6g ac 0" [expr {$middle + $ramp / 2.0}]] \
    [format "VSB SB 0 dc %.6g ac 0" [expr {$middle - $ramp / 2.0}]] \
    "VDD VDD 0 {vdd}"]
for {set bit 5} {$bit >= 0} {incr bit -1} {
    lappend lines "VCODE$bit C$bit 0 0"
}
lappend lines "XARRAY SA SB VDD 0 C5 C4 C3 C2 C1 C0 dauclockref_cmarray" ".end"
set channel [open $arrayDeck w]
puts $channel [join $lines \n]
close $channel
set arraySession [spice::start $arrayDeck]
set output [spice::do $arraySession "op\nprint i(vsa)"]
if {![regexp -line {^\s*i\(vsa\)\s*=\s*(\S+)} $output -> leakage] || ![measure::is_number $leakage]} {
    error "model bench: no leakage current in the array's operating point"
}
set capacitances [dict create]
foreach code $model::arrayCodes {
    set commands {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend commands "alter vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    set sides {}
    foreach driven {vsa vsb} held {vsb vsa} {
        spice::do $arraySession [join [concat $commands [list "alter $driven acmag=1" \
            "alter $held acmag=0"]] \n]
        set output [spice::do $arraySession \
            "ac lin 1 100k 100k\nlet capacitance = -imag($driven#branch) / (2 * pi * 100e3)\nprint capacitance"]
        if {![regexp -line {^\s*capacitance\s*=\s*(\S+)\s*$} $output -> value]
                || ![measure::is_number $value] || $value <= 0} {
            error "model bench: no capacitance at $driven for code $code"
        }
        lappend sides $value
    }
    dict set capacitances $code [expr {([lindex $sides 0] + [lindex $sides 1]) / 2.0}]
    puts [format "array: code %2d  SA %.3f fF  SB %.3f fF" $code \
        [expr {[lindex $sides 0] * 1e15}] [expr {[lindex $sides 1] * 1e15}]]
}
spice::stop $arraySession
set leak [model::leak_per_unit $leakage [expr {$bias / 2.0}]]

set params [model::fit $halves $capacitances $leak]
dict set params temp_c $temp
dict set params temp_fit $temp
dict set params vdd_fit $vdd
set checkHalf [dict get $halves $model::checkCode]
set checkError [expr {($checkHalf / [model::half_period $params $model::checkCode] - 1.0) * 100.0}]

proc print_params {params} {
    foreach name {slope_ns bend_ns intercept_ns unit_ff c0_units} {
        bench::figure $name [dict get $params $name]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        bench::figure weight${bit}_units [dict get $params weight${bit}_units]
    }
    bench::figure leak_ppm [expr {[dict get $params leak_per_unit] * 1e6}]
}

if {$mode eq "fit"} {
    spice::stop $session
    model::write_params [file join $folder model_params.txt] $params
    bench::figure check_error_pct $checkError
    print_params $params
    bench::figure leakage_pa [expr {abs($leakage) * 1e12}]
    bench::figure bias_na [expr {$bias * 1e9}]
    exit 0
}

# TRANSISTOR CODES
# The same transient goes on from the check code. A run at the corner's
# own point reads every code in order from 0 for model_agreement; a run at
# search_result's point reads only the codes around the target, starting
# from the window that the model predicts.
set rows [model::rows_served $folder [bench::setting corner]]
set modelFreqs [model::run_codes $folder $params $vdd]
set last [list $model::checkCode [dict get $fit $model::checkCode period]]
set transistors [dict create]
if {"agreement" in $rows} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    set transistors [stepped $session $codes $last]
} else {
    set predicted [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set predicted $code [lindex $modelFreqs $code]
    }
    set codes [dict get [model::crossing $predicted $bench::target] codes]
    while {[llength $codes] > 0} {
        set transistors [dict merge $transistors [stepped $session $codes $last]]
        set code [lindex $codes end]
        set last [list $code [dict get $transistors $code period]]
        set freqs [dict map {code result} $transistors {dict get $result freq}]
        set codes [dict get [model::crossing $freqs $bench::target] missing]
    }
}
spice::stop $session

# The first code after the check code comes from a long step and may
# start late; every other code is judged by its first edge.
set lateEdge 0.0
foreach code [lrange [dict keys $transistors] 1 end] {
    set lateEdge [expr {max($lateEdge, [dict get $transistors $code first])}]
}
set freqs [dict map {code result} $transistors {dict get $result freq}]
set read [lsort -integer [dict keys $freqs]]
puts "transistor codes read: $read"
foreach code $read {
    set transistor [dict get $freqs $code]
    set model [lindex $modelFreqs $code]
    puts [format "code %2d  transistors %.6f MHz  model %.6f MHz  error %+.3f%%" $code \
        [expr {$transistor / 1e6}] [expr {$model / 1e6}] [expr {($model / $transistor - 1.0) * 100.0}]]
}
puts "figures from the real-number model, fitted at $temp C and $vdd V, against the transistors"

# MODEL AGREEMENT
if {"agreement" in $rows} {
    set comparison [model::compare $modelFreqs [lmap code $read {dict get $freqs $code}] $bench::target]
    bench::figure freq_error_pct [expr {abs([dict get $comparison worst_pct])}]
    bench::figure worst_error_pct [dict get $comparison worst_pct]
    bench::figure worst_code [dict get $comparison worst_code] %d
}

# SEARCH RESULT
# Where search_result is served, the best code must stand without doubt
# (model::crossing); the sweep alone names its nearest code.
if {"search" in $rows} {
    set crossing [model::crossing $freqs $bench::target]
    if {[dict get $crossing doubt] ne ""} {
        error "model bench: the best code is in doubt: [dict get $crossing doubt]"
    }
    set best [dict get $crossing best]
} else {
    set best [dict get $comparison best_code]
}
set bestFreq [dict get $freqs $best]
bench::figure best_code $best %d
bench::figure best_freq_mhz [expr {$bestFreq / 1e6}]
bench::figure best_error_pct [expr {([lindex $modelFreqs $best] / $bestFreq - 1.0) * 100.0}]
if {"search" in $rows} {
    set search [model::run_search $folder $params]
    bench::figure search_code [dict get $search code] %d
    bench::figure search_step [model::search_step $search $best $bestFreq $bench::target] %d
    bench::figure search_fail [dict get $search fail] %d
}

bench::figure check_error_pct $checkError
bench::figure late_edge_periods $lateEdge
print_params $params
bench::figure leakage_pa [expr {abs($leakage) * 1e12}]
bench::figure bias_na [expr {$bias * 1e9}]
