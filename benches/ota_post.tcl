source [file join [file dirname [info script]] lib ota.tcl]

set directory $env(SIGNOFF_DIR)
# Summing nodes, CMFB node and both outputs in each held phase.
set anchored 5

set status [catch {
    # The stage is the argument, or else the one whose records the run wrote.
    if {$argc > 0} {
        set stage [lindex $argv 0]
    } else {
        set found [lmap path [glob -nocomplain -directory $directory ota*_dc.dat] {file tail $path}]
        if {[llength $found] != 1} {
            error "ota: expected the records of one stage in $directory, found [llength $found]: $found"
        }
        regexp {^ota(.*)_dc\.dat$} [lindex $found 0] -> stage
    }
    if {$stage ni {1 2}} {
        error "ota: no stage '$stage'; it is 1 or 2"
    }
    set rows [ota::read_wrdata [file join $directory ota${stage}_dc.dat] 2]
    lassign [ota::gain_swing [ota::sweep_levels $rows]] gain swing
    set pairs {}
    foreach phase {1 2} {
        set record {}
        foreach row [ota::read_wrdata [file join $directory ota${stage}_anchor_$phase.dat] 2] {
            lappend record [lrange $row 1 2]
        }
        lappend pairs {*}$record
        if {[llength $record] != $anchored} {
            error "ota: phase $phase records [llength $record] anchored nodes, expected $anchored"
        }
    }
    set anchor [ota::anchor_error $pairs [expr {2 * $anchored}]]
} message]
if {$status} {
    puts stderr $message
    exit 1
}
puts [format "dc_gain_db = %.2f" $gain]
puts [format "swing_mv = %.1f" $swing]
puts [format "anchor_mv = %.3f" $anchor]
