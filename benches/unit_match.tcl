set root [pwd]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib matching.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "unit_match: run it through signoff"
    exit 1
}

set status [catch {
    set table [wave::read [file join $env(SIGNOFF_DIR) units.txt]]
    set units [matching::units $table 8]
    set area [matching::unit_area [file join $env(SIGNOFF_DIR) cells.spice] dac1slice xcp]
    set kit [matching::kit_spread_pct $area]
} message]
if {$status} {
    puts stderr $message
    exit 1
}

foreach charge [dict get $units charges] capacitance [dict get $units capacitances] unit {1 2 3 4 5 6 7 8} {
    puts [format "unit %d: %.4f fC, %.4f fF" $unit [expr {1e15 * $charge}] [expr {1e15 * $capacitance}]]
}
puts [format "unit_area_um2 = %.2f" $area]
puts [format "unit_charge_fc = %.4f" [expr {1e15 * [dict get $units charge]}]]
puts [format "unit_cap_ff = %.4f" [expr {1e15 * [dict get $units capacitance]}]]
puts [format "unit_spread_pct = %.5f" [dict get $units spread_pct]]
puts [format "kit_spread_pct = %.5f" $kit]
puts [format "spread_ratio = %.4f" [expr {[dict get $units spread_pct] / $kit}]]
