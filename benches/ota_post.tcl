source [file join [file dirname [info script]] lib ota.tcl]

set directory $env(SIGNOFF_DIR)
# Two clock periods of the 10 MHz bench clock.
set window 200e-9
# Summing nodes, CMFB node and both outputs, in each held phase.
set anchored 10

set status [catch {
    set rows [ota::read_wrdata [file join $directory ota_tran.dat] 3]
    lassign [ota::gain_swing [ota::level_means $rows $window]] gain swing
    set pairs {}
    foreach row [ota::read_wrdata [file join $directory ota_anchor.dat] 2] {
        lappend pairs [lrange $row 1 2]
    }
    set anchor [ota::anchor_error $pairs $anchored]
} message]
if {$status} {
    puts stderr $message
    exit 1
}
puts [format "dc_gain_db = %.2f" $gain]
puts [format "swing_mv = %.1f" $swing]
puts [format "anchor_mv = %.3f" $anchor]
