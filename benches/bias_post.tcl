source [file join [file dirname [info script]] lib ota.tcl]
source [file join [file dirname [info script]] lib startup.tcl]

set directory $env(SIGNOFF_DIR)
set ramp_end 10e-6
# Reported in place of a start-up time when a cell never left its zero-current state.
set dead_time 1000e-6

set status [catch {
    set rows [ota::read_wrdata [file join $directory bias_tran.dat] 4]
    set designs {}
    foreach row [ota::read_wrdata [file join $directory bias_design.dat] 1] {
        lappend designs [lindex $row 1]
    }
    if {[llength $designs] != 2} {
        error "bias: expected two design currents, found [llength $designs]"
    }
    set cells {}
    foreach column {1 2} design $designs {
        set samples {}
        foreach row $rows {
            lappend samples [list [lindex $row 0] [lindex $row $column]]
        }
        lappend cells [list $samples $design]
    }
    lassign [startup::summary $cells $ramp_end $dead_time] startup deviation dead_cells
    set vcmi [list [lindex $rows end 3] [lindex $rows end 4]]
} message]
if {$status} {
    puts stderr $message
    exit 1
}
foreach cell $dead_cells {
    puts [format "bias cell %d stayed in its zero-current state: %.3g A at the end, %.3g A designed" \
        $cell [lindex $cells [expr {$cell - 1}] 0 end 1] [lindex $designs [expr {$cell - 1}]]]
}
puts [format "startup_us = %.3f" [expr {1e6 * $startup}]]
puts [format "vcmi_mv = %.1f" [expr {1000.0 * min([lindex $vcmi 0], [lindex $vcmi 1])}]]
puts [format "vcmi_mv = %.1f" [expr {1000.0 * max([lindex $vcmi 0], [lindex $vcmi 1])}]]
puts [format "live_pct = %.1f" $deviation]
