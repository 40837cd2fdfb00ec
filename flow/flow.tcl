#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set corners {slow fast}
set stage ihp-sg13g2/dwa/base

# WORK FOLDER
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# HOOKS
# The flow sources these from the work folder, where flow/config.mk names them.
proc hook {work name text} {
    set handle [open [file join $work $name] w]
    puts -nonewline $handle $text
    close $handle
}

# Metal1 to Metal5 get the cells' own grid, 0.48 um across and 0.42 um up.
hook $work tracks.tcl {
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

# Fill goes in before detailed routing, so that the router's count of violations covers it.
hook $work fill.tcl {
filler_placement $::env(FILL_CELLS)
}

# The final report gives one worst slack over both corners, so each corner is timed again on the
# routed design with the flow's own parasitics.
hook $work corners.tcl {
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check path} {setup max hold min} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $path -format slack_only -digits 3 >> $report
    }
}
}

# FLOW
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make >& [file join $work flow.log]}]} {
    fail "the OpenROAD flow failed, see [file join $work flow.log]"
}
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $work corners.tcl] RUN_LOG_NAME_STEM=6_corners \
        >& [file join $work corners.log]}]} {
    fail "timing the corners failed, see [file join $work corners.log]"
}

# FIGURES
set reports [file join $work reports $stage]
set logs [file join $work logs $stage]
if {[catch {
    lassign [flowreport::figures \
        [flowreport::contents [file join $reports 6_corners.rpt]] \
        [flowreport::contents [file join $logs 6_report.json]] \
        [flowreport::contents [file join $logs 5_2_route.log]] $corners] setup hold violations
} message]} {
    fail $message
}
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
