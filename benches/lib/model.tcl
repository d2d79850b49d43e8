package require Tcl 8.6

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable arrayCodes {0 1 2 4 8 16 32 63}
    variable fitCodes {0 31 63}
    variable checkCode 47
    variable partFields {slope_ns bend_ns intercept_ns c0_units weight0_units weight1_units weight2_units
        weight3_units weight4_units weight5_units leak_per_unit}
}

# FIT
# The array's own capacitance by code gives C0 and each bit's weight in
# units of its mean unit cell, (C(63) - C(0)) / 63. The macro's half
# periods at three codes, with the leakage stretch of their off bits taken
# out, give the intercept beyond the array, the slope per unit and a bend:
# on the drawn core each added unit lengthens the half period a little
# less than the one before (2.56 ns at code 0, 2.0 ns at code 63 at tt),
# which a straight line through codes 0 and 63 missed by 1.5% in the
# middle. The law meets its three codes exactly; every other code is a
# prediction from the array.
proc model::fit {halves capacitances leak} {
    variable fitCodes
    foreach code $fitCodes {
        if {![dict exists $halves $code]} {
            error "model fit: no half period at code $code"
        }
        set value [dict get $halves $code]
        if {![string is double -strict $value] || $value <= 0} {
            error "model fit: half period \"$value\" at code $code is not a positive number"
        }
    }
    foreach code {0 1 2 4 8 16 32 63} {
        if {![dict exists $capacitances $code]} {
            error "model fit: no array capacitance at code $code"
        }
        set cap($code) [dict get $capacitances $code]
        if {![string is double -strict $cap($code)] || $cap($code) <= 0} {
            error "model fit: capacitance \"$cap($code)\" at code $code is not a positive number"
        }
    }
    if {![string is double -strict $leak] || $leak < 0} {
        error "model fit: leak \"$leak\" is not a number of at least 0"
    }

    set unit [expr {($cap(63) - $cap(0)) / 63.0}]
    if {$unit <= 0} {
        error "model fit: the array's capacitance does not grow from code 0 to 63"
    }
    set params [dict create c0_units [expr {$cap(0) / $unit}] slope_ns 1.0 bend_ns 0.0 \
        intercept_ns 0.0 leak_per_unit 0.0]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set params weight${bit}_units [expr {($cap([expr {1 << $bit}]) - $cap(0)) / $unit}]
    }

    # intercept + slope U + bend U^2 through the three codes
    set rows {}
    foreach code $fitCodes {
        set units [units $params $code]
        set linear [expr {[dict get $halves $code] / (1.0 + $leak * [off_units $params $code])}]
        lappend rows [list 1.0 $units [expr {$units * $units}] $linear]
    }
    lassign [solve3 $rows] intercept slope bend
    set top [units $params 63]
    if {$slope + 2.0 * $bend * [dict get $params c0_units] <= 0 || $slope + 2.0 * $bend * $top <= 0} {
        error "model fit: the half period does not grow over the code range"
    }
    dict set params intercept_ns $intercept
    dict set params slope_ns $slope
    dict set params bend_ns $bend
    dict set params leak_per_unit $leak
    dict set params unit_ff [expr {$unit * 1e15}]
    return $params
}

proc model::units {params code} {
    set units [dict get $params c0_units]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set units [expr {$units + [dict get $params weight${bit}_units]}]
        }
    }
    return $units
}

proc model::off_units {params code} {
    set off 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            set off [expr {$off + [dict get $params weight${bit}_units]}]
        }
    }
    return $off
}

# Three equations a x + b y + c z = d, by elimination with pivoting.
proc model::solve3 {rows} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row $column} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "model fit: the fit codes do not fix the law"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set index $column} {$index < 4} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] \
                    - $factor * [lindex $rows $column $index]}]
            }
        }
    }
    set result {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row 3]
        for {set index [expr {$row + 1}]} {$index < 3} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# The model's half period, in ns, as model/dauclockref_model.sv computes
# it at its fit point.
proc model::half_period {params code} {
    set units [units $params $code]
    set bend [expr {[dict exists $params bend_ns] ? [dict get $params bend_ns] : 0.0}]
    return [expr {([dict get $params slope_ns] * $units + $bend * $units * $units \
        + [dict get $params intercept_ns]) * (1.0 + [dict get $params leak_per_unit] \
        * [off_units $params $code])}]
}

# Relative stretch of a half period for each off unit cell: an off bit's
# switches leak Ioff away from the timing current, and each half period
# carries I through Cs, so f falls by 2 Ioff / I.
proc model::leak_per_unit {leakage tail} {
    foreach value [list $leakage $tail] {
        if {![string is double -strict $value]} {
            error "model leak: \"$value\" is not a number"
        }
    }
    if {$tail <= 0} {
        error "model leak: tail current $tail is not positive"
    }
    return [expr {2.0 * abs($leakage) / $tail / 63.0}]
}

# The parameter file that model/dauclockref_model.sv loads: its own names
# only.
proc model::write_params {path params} {
    variable partFields
    set channel [open $path w]
    foreach name [concat $partFields {temp_c temp_fit vdd_fit slope_tc1 slope_tc2 slope_kv
            intercept_tc1 intercept_tc2 intercept_kv}] {
        if {[dict exists $params $name]} {
            puts $channel [format "%s %.10g" $name [dict get $params $name]]
        }
    }
    close $channel
    return $path
}

# COMPARISON
# Model and transistor frequencies by code. The best code is the
# transistors' code nearest the target; the worst error keeps its sign.
proc model::compare {modelFreqs sweepFreqs target} {
    if {[llength $modelFreqs] != [llength $sweepFreqs] || [llength $sweepFreqs] == 0} {
        error "model compare: [llength $modelFreqs] model codes against [llength $sweepFreqs] transistor codes"
    }
    foreach value [concat $modelFreqs $sweepFreqs [list $target]] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model compare: \"$value\" is not a positive frequency"
        }
    }
    set worst 0.0
    set worstCode 0
    set best 0
    set errors {}
    for {set code 0} {$code < [llength $sweepFreqs]} {incr code} {
        set transistor [lindex $sweepFreqs $code]
        set error [expr {([lindex $modelFreqs $code] / $transistor - 1.0) * 100.0}]
        lappend errors $error
        if {abs($error) > abs($worst)} {
            set worst $error
            set worstCode $code
        }
        if {abs($transistor - $target) < abs([lindex $sweepFreqs $best] - $target)} {
            set best $code
        }
    }
    return [dict create worst_pct $worst worst_code $worstCode best_code $best \
        best_error_pct [lindex $errors $best] errors $errors]
}

# CROSSING
# The codes that name the transistors' best code at TARGET from FREQS, a
# dict of code and frequency: the two codes whose frequencies bracket the
# target and one neighbour on each side, within 0 to 63. The window is
# taken around the nearest code that FREQS holds, so the model's own
# frequencies give the first window and each reading moves it on.
# "missing" lists the window's codes that FREQS lacks. Once none is
# missing, the window's frequencies must fall with the code, or some code
# outside it could still lie nearer the target: "doubt" then names the
# pair that does not, and is empty otherwise.
proc model::crossing {freqs target} {
    if {[dict size $freqs] == 0} {
        error "model crossing: no codes"
    }
    foreach value [concat [dict values $freqs] [list $target]] {
        if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
            error "model crossing: \"$value\" is not a positive frequency"
        }
    }
    set best ""
    foreach code [lsort -integer [dict keys $freqs]] {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "model crossing: \"$code\" is not a code"
        }
        if {$best eq "" || abs([dict get $freqs $code] - $target) < abs([dict get $freqs $best] - $target)} {
            set best $code
        }
    }

    # the lower code of the bracketing pair
    set low [expr {[dict get $freqs $best] >= $target ? $best : $best - 1}]
    set codes {}
    set missing {}
    for {set code [expr {max(0, $low - 1)}]} {$code <= min(63, $low + 2)} {incr code} {
        lappend codes $code
        if {![dict exists $freqs $code]} {
            lappend missing $code
        }
    }
    set doubt ""
    if {[llength $missing] == 0} {
        foreach code [lrange $codes 0 end-1] {
            set next [expr {$code + 1}]
            if {$doubt eq "" && [dict get $freqs $next] >= [dict get $freqs $code]} {
                set doubt "code $next is not slower than code $code"
            }
        }
    }
    return [dict create best $best codes $codes missing $missing doubt $doubt]
}

# Codes between the search's result and the transistors' best code, as
# search_result judges it. A search that does not end with done, where the
# best code lies within 1% of the target, counts as 64 codes off: more than
# any two codes are apart, so the row fails whatever code the search left.
# Where no code lies within 1%, the search is right to give up, and that
# counts as 0.
proc model::search_step {search best bestFreq target} {
    foreach name {code done fail} {
        if {![dict exists $search $name] || ![string is integer -strict [dict get $search $name]]} {
            error "model search step: the search has no whole number for $name"
        }
    }
    if {![string is integer -strict $best] || $best < 0 || $best > 63} {
        error "model search step: \"$best\" is not a code"
    }
    foreach value [list $bestFreq $target] {
        if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
            error "model search step: \"$value\" is not a positive frequency"
        }
    }
    if {[dict get $search done] == 1 && [dict get $search fail] == 0} {
        return [expr {abs([dict get $search code] - $best)}]
    }
    if {abs($bestFreq / $target - 1.0) <= 0.01} {
        return 64
    }
    return 0
}

# RUN FOLDERS
# The rows that a run of the model bench serves, from its run folder's
# name. signoff names the folder after the corner and the conditions that
# a row's at point sets: "tt" serves model_agreement at the corner's own
# point, "tt_temp_27_vdd_1.8" serves search_result. A folder named in any
# other way serves both, so that no row is left without its figure.
proc model::rows_served {folder corner} {
    set name [file tail $folder]
    set corner [regsub -all {[^\w.+-]} $corner _]
    if {$name eq $corner} {
        return agreement
    }
    if {[string first ${corner}_ $name] == 0
            && [regexp {^(temp|vdd)_[-+.0-9e]+(_(temp|vdd)_[-+.0-9e]+)?$} \
                [string range $name [string length ${corner}_] end]]} {
        return search
    }
    return {agreement search}
}

# ICARUS OUTPUT
# The lines of a bench's output up to its "done" line, without blank lines
# and Icarus's own $finish line. Output without "done", or with lines after
# it, fails.
proc model::bench_lines {text what} {
    set lines {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} {
            continue
        }
        if {$done} {
            error "$what: line after done: \"$line\""
        }
        if {$line eq "done"} {
            set done 1
        } else {
            lappend lines $line
        }
    }
    if {!$done} {
        error "$what: [llength $lines] lines and no done line"
    }
    return $lines
}

# The code sweep of benches/model_codes.sv: one "code N freq_mhz F" line a
# code, 0 to 63 in order.
proc model::read_codes {text} {
    set freqs {}
    foreach line [bench_lines $text "model codes"] {
        if {![regexp {^code (\d+) freq_mhz (\S+)$} $line -> code freq]} {
            error "model codes: cannot read \"$line\""
        }
        if {$code != [llength $freqs]} {
            error "model codes: code $code where [llength $freqs] was due"
        }
        if {![string is double -strict $freq] || $freq <= 0} {
            error "model codes: code $code has frequency \"$freq\""
        }
        lappend freqs [expr {$freq * 1e6}]
    }
    if {[llength $freqs] != 64} {
        error "model codes: [llength $freqs] codes, not 64"
    }
    return $freqs
}

# One part of the spread bench: "part NAME code C count N freq_mhz F
# error_pct E done D fail F".
proc model::read_part {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^part (\S+) code (\S+) count (\S+) freq_mhz (\S+) error_pct (\S+) done (\S+) fail (\S+)\s*$} \
                [string trim $line] -> part code count freq error done fail]} {
            if {$part ne $name} {
                continue
            }
            if {$found ne ""} {
                error "model search: part $name reported twice"
            }
            foreach value [list $code $count $done $fail] {
                if {![string is integer -strict $value]} {
                    error "model search: \"$line\" has a field that is not a whole number"
                }
            }
            set found [dict create code $code count $count done $done fail $fail]
        }
    }
    if {$found eq ""} {
        error "model search: no result for part $name"
    }
    return $found
}

# RUNS
proc model::icarus {folder name sources arguments} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model: $tool is not on the path"
        }
    }
    set binary [file join $folder $name.vvp]
    file delete -force $binary
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "model: iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        error "model: vvp failed on $name: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR)} $output]} {
        error "model: $name stopped: $output"
    }
    return $output
}

proc model::run_codes {folder params vdd} {
    variable root
    set path [write_params [file join $folder model_params.txt] $params]
    set output [icarus $folder model_codes \
        [list $root/model/dauclockref_model.sv $root/benches/model_codes.sv] \
        [list +vdd=$vdd +dauclockref_model=$path]]
    return [read_codes $output]
}

proc model::run_search {folder params} {
    variable root
    set fields [list fitted]
    foreach name $model::partFields {
        lappend fields [format %.10g [dict get $params $name]]
    }
    set parts [file join $folder model_part.txt]
    set channel [open $parts w]
    puts $channel [join $fields " "]
    close $channel
    set output [icarus $folder model_search \
        [list $root/model/dauclockref_model.sv $root/rtl/dauclockref_trim.sv \
            $root/tb/dauclockref_spread_tb.sv] [list +parts=$parts]]
    return [read_part $output fitted]
}

# DRIFT
# Fitted parameter sets at 27 C and 1.8 V, at -40 and 85 C and 1.8 V, and
# at 1.62 and 1.98 V and 27 C, as a dict by "temp vdd". The capacitance
# term (taken at code 31) and the intercept each get 1 + tc1 dT + tc2 dT^2
# through the three temperatures, and 1 + kv dV through the two supplies.
# The parameters at 27 C and 1.8 V carry them.
proc model::drift_fit {points} {
    foreach key {{27 1.8} {-40 1.8} {85 1.8} {27 1.62} {27 1.98}} {
        if {![dict exists $points $key]} {
            error "model drift: no fitted parameters at [lindex $key 0] C and [lindex $key 1] V"
        }
    }
    set base [dict get $points {27 1.8}]
    set units [units $base 31]
    set terms [dict create slope {} intercept {}]
    dict for {key params} $points {
        dict set terms slope $key [expr {[dict get $params slope_ns] * $units \
            + [dict get $params bend_ns] * $units * $units}]
        dict set terms intercept $key [dict get $params intercept_ns]
    }
    set result $base
    dict for {term values} $terms {
        set middle [dict get $values {27 1.8}]
        set cold [expr {[dict get $values {-40 1.8}] / $middle - 1.0}]
        set hot [expr {[dict get $values {85 1.8}] / $middle - 1.0}]
        # tc1 dT + tc2 dT^2 through dT = -67 and +58
        set tc2 [expr {($hot / 58.0 + $cold / 67.0) / (58.0 + 67.0)}]
        dict set result ${term}_tc1 [expr {$hot / 58.0 - $tc2 * 58.0}]
        dict set result ${term}_tc2 $tc2
        dict set result ${term}_kv [expr {([dict get $values {27 1.98}] \
            - [dict get $values {27 1.62}]) / $middle / 0.36}]
    }
    dict set result temp_fit 27.0
    dict set result vdd_fit 1.8
    dict set result temp_c 27.0
    return $result
}

# The half period with the drift terms, as the model computes it.
proc model::half_period_at {params code temp vdd} {
    set dt [expr {$temp - [dict get $params temp_fit]}]
    set dv [expr {$vdd - [dict get $params vdd_fit]}]
    foreach term {slope intercept} {
        set factor($term) [expr {(1.0 + [dict get $params ${term}_tc1] * $dt \
            + [dict get $params ${term}_tc2] * $dt * $dt) \
            * (1.0 + [dict get $params ${term}_kv] * $dv)}]
    }
    set units [units $params $code]
    return [expr {(([dict get $params slope_ns] * $units + [dict get $params bend_ns] * $units * $units) \
        * $factor(slope) + [dict get $params intercept_ns] * $factor(intercept)) \
        * (1.0 + [dict get $params leak_per_unit] * [off_units $params $code])}]
}

# "grid TEMP VDD FREQ_MHZ" lines of benches/model_grid.sv.
proc model::read_grid {text} {
    set points {}
    foreach line [bench_lines $text "model grid"] {
        if {![regexp {^grid (-?\d+) (\S+) (\S+)$} $line -> temp vdd freq]
                || ![string is double -strict $vdd] || ![string is double -strict $freq] || $freq <= 0} {
            error "model grid: cannot read \"$line\""
        }
        lappend points [list $temp $vdd [expr {$freq * 1e6}]]
    }
    if {[llength $points] == 0} {
        error "model grid: no points"
    }
    return $points
}

# SPREAD
# Parts between the corners' fitted laws: a process position x, normal
# with sigma 1/3 and held within [-1, 1], moves every parameter from tt
# towards ss_cold (x < 0) or ff_hot (x > 0), and a mismatch factor, normal
# with sigma SIGMA, scales the whole half period. POSITION, if given,
# holds every part at that process position instead. Tcl's own generator
# is seeded, so the same seed gives the same parts.
proc model::spread_parts {typical slow fast count seed sigma {position ""}} {
    variable partFields
    expr {srand($seed)}
    set lines {}
    for {set part 1} {$part <= $count} {incr part} {
        set x [expr {max(-1.0, min(1.0, [normal] / 3.0))}]
        if {$position ne ""} {
            set x $position
        }
        set mismatch [expr {1.0 + $sigma * [normal]}]
        set end [expr {$x < 0 ? $slow : $fast}]
        set fields [list part$part]
        foreach name $partFields {
            set value [expr {[dict get $typical $name] \
                + abs($x) * ([dict get $end $name] - [dict get $typical $name])}]
            if {$name in {slope_ns bend_ns intercept_ns}} {
                set value [expr {$value * $mismatch}]
            }
            lappend fields [format %.10g $value]
        }
        lappend lines [join $fields " "]
    }
    return $lines
}

proc model::normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

# Share of parts whose trimmed error is outside the limit, and of parts
# that raised fail, from the spread bench's lines.
proc model::spread_summary {text limit} {
    set count 0
    set outside 0
    set failed 0
    set flaggedOutside 0
    set worst 0.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "part *" $line]} {
            continue
        }
        if {![regexp {^part \S+ code \d+ count \d+ freq_mhz \S+ error_pct (\S+) done ([01]) fail ([01])$} \
                $line -> error done fail] || ![string is double -strict $error]} {
            error "spread: cannot read \"$line\""
        }
        incr count
        if {abs($error) > $limit} {
            incr outside
            if {$fail} {
                incr flaggedOutside
            }
        }
        if {$fail} {
            incr failed
        }
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    if {$count == 0} {
        error "spread: no parts"
    }
    return [dict create parts $count outside $outside failed $failed \
        flagged_outside $flaggedOutside worst_pct $worst]
}
