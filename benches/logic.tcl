source [file join [file dirname [file normalize [info script]]] lib logic.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic: SIGNOFF_DIR is not set; run this bench through signoff or set it to a scratch folder"
    exit 1
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic: $tool not found"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

# Runs a command with its output in log, and returns that output. Any
# exit status but 0 is an error.
proc run {log args} {
    set status [catch {exec {*}$args >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        puts stderr $text
        error "logic: [lindex $args 0] failed: $message"
    }
    return $text
}

# BUILD
set rtl [file join $root rtl dauclockref_trim.sv]
set model [file join $root model dauclockref_model.sv]
set trimBench [file join $folder logic_trim.vvp]
set resetBench [file join $folder logic_reset.vvp]
run [file join $folder logic_trim_build.log] iverilog -g2012 -o $trimBench \
    [file join $root tb dauclockref_trim_tb.sv] $model $rtl
run [file join $folder logic_reset_build.log] iverilog -g2012 -o $resetBench \
    [file join $root tb dauclockref_reset_tb.sv] $rtl

# TRIM BENCH
# Four groups of checks, one simulation each.
set results {}
foreach group {0 1 2 3} {
    set text [run [file join $folder logic_trim_$group.log] vvp -n $trimBench +group=$group]
    if {[catch {logic::checks $text} result]} {
        error "group $group: $result"
    }
    puts "group $group: [dict get $result checks] checks, [dict get $result failures] failures"
    lappend results $result
}
set total [logic::merge $results]

set required {}
for {set code 0} {$code < 64} {incr code} {
    lappend required [format code_%02d $code]
}
foreach stop {last_count last_count_late second_settle second_count restart} {
    lappend required ready_lost_$stop
}
set missing [logic::missing $total $required]
if {[llength $missing] > 0} {
    error "logic: no check for [join $missing {, }]"
}

foreach {name seen} [dict get $total failed] {
    puts "failed check $name: $seen"
}

# RESET TEST
set unknown [logic::unknown_outputs [run [file join $folder logic_reset.log] vvp -n $resetBench]]

puts "failures = [dict get $total failures]"
puts "checks = [dict get $total checks]"
puts "unknown_outputs = $unknown"
