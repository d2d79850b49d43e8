source [file join [file dirname [info script]] lib flow.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# SETTINGS
set root [pwd]
set folder [file normalize [environment SIGNOFF_DIR]]
set flowHome [environment FLOW_HOME]
set pdkRoot [environment PDK_ROOT]
set design dauclockref_trim
set sdc [file join $root flow constraint.sdc]
set cellLibrary [file join $pdkRoot sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $cellLibrary sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $cellLibrary sky130_fd_sc_hd__ff_n40C_1v95.lib]]

foreach tool {make yosys openroad sta time} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
foreach path [list [file join $flowHome Makefile] [file join $root flow config.mk] $sdc \
        [file join $root rtl $design.sv] {*}[dict values $corners]] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}

# FLOW
# Every stage runs in the run folder: WORK_HOME holds the logs, results and
# reports, and the flow's own tree is only read. The last target is the
# final report, which writes the routed netlist and its parasitics, so the
# GDS merge is left out.
set work [file join $folder work]
file delete -force $work
file mkdir $work
set platform [file join sky130hd $design base]
set logs [file join $work logs $platform]
set results [file join $work results $platform]
set flowLog [file join $folder flow.log]
cd $work
if {[catch {exec make -f [file join $flowHome Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$flowHome WORK_HOME=$work \
        [file join $logs 6_report.log] >& $flowLog} message]} {
    catch {puts stderr [exec tail -n 30 $flowLog]}
    fail "the flow stopped (see $flowLog)"
}
cd $root

# ROUTED DESIGN
if {[catch {
    set violations [flow::route_violations [flow::read_report [file join $logs 5_2_route.log]]]
    set usage [flow::cell_usage [flow::read_report [file join $logs 6_report.log]]]
    lassign [dict get $usage Total] cells area
    lassign [dict get $usage "Fill cell"] fillCells fillArea
    set fillCells [expr {$fillCells + [lindex [dict get $usage "Tap cell"] 0]}]
} message]} {
    fail $message
}
puts [format "flow: %d cells besides %d fill and tap cells, %.0f um2 without the fill" \
    [expr {$cells - $fillCells}] $fillCells [expr {$area - $fillArea}]]

# TIMING
# OpenSTA times the routed netlist and the flow's extracted parasitics
# once a corner, with only that corner's Liberty loaded and the committed
# constraints, derate included.
set derates {}
foreach corner [dict keys $corners] {
    set reports [file join $folder timing $corner]
    file mkdir $reports
    set script [file join $reports timing.tcl]
    set channel [open $script w]
    puts $channel [flow::sta_script [dict get $corners $corner] [file join $results 6_final.v] \
        [file join $results 6_final.spef] $sdc $design $reports]
    close $channel
    set log [file join $reports timing.log]
    if {[catch {exec sta -no_init -no_splash -exit $script >& $log}]
            || [catch {flow::read_report $log} text]
            || ![string match "*timing complete*" $text]} {
        catch {puts stderr [exec tail -n 20 $log]}
        fail "OpenSTA failed at the $corner corner (see $log)"
    }

    if {[catch {
        set problems [flow::setup_problems [flow::read_text [file join $reports setup_check.rpt]]]
        if {[llength $problems] > 0} {
            error "check_setup at the $corner corner: [join $problems {; }]"
        }
        set setup($corner) [flow::worst_slack [flow::read_report [file join $reports max.rpt]]]
        set hold($corner) [flow::worst_slack [flow::read_report [file join $reports min.rpt]]]

        # The derate stretches late paths and shrinks early ones.
        foreach check {max min} sign {1 -1} {
            set measured 0
            foreach transition {rise fall} {
                set delays {}
                foreach derate {plain derated} {
                    lappend delays [flow::path_delay [flow::read_report \
                        [file join $reports ${check}_${transition}_$derate.rpt]]]
                }
                lassign $delays plain derated
                if {$plain eq "" && $derated eq ""} {
                    continue
                }
                if {$plain eq "" || $derated eq ""} {
                    error "the $check path at $transition is reported with one derate setting only"
                }
                lappend derates [expr {$sign * [flow::derate_change $plain $derated]}]
                incr measured
            }
            if {$measured == 0} {
                error "no $check path to measure the derate on at the $corner corner"
            }
        }
    } message]} {
        fail $message
    }
}

# FIGURES
puts "route_violations = $violations"
puts [format "derate_pct = %.2f" [tcl::mathfunc::min {*}$derates]]
foreach corner {slow fast} {
    puts [format "setup_slack_${corner}_ns = %.4f" $setup($corner)]
    puts [format "hold_slack_${corner}_ns = %.4f" $hold($corner)]
}
