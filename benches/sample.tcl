# Residue of each unit's sampling at the end of its tracking phase, as a share of the step it tracked.

set root [pwd]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib settle.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "sample: run it through signoff"
    exit 1
}
set table [wave::read [file join $env(SIGNOFF_DIR) wave.txt]]
set times [wave::column $table time]
set p1 [wave::column $table p1]
set half [expr {$env(SIGNOFF_VDD) / 2}]

# The fourth cycle: phase 1 rises near 310 ns after the reference has set each plate in phase 2.
# The step starts from the plate's phase-2 level, read before the top switch closes and kicks the floating
# plate. The sample is read 1 ns before p1 leaves 90% of the supply: the top switch's own charge
# injection during that edge is not tracking, and the int1_settle and mod_dc runs carry it.
set rise [settle::crossing $times $p1 $half rise 300e-9]
set fall [expr {[settle::crossing $times $p1 [expr {0.9 * $env(SIGNOFF_VDD)}] fall $rise] - 1e-9}]
set worst 0
foreach unit {1 2 3} {
    set plate [wave::column $table bp$unit]
    set input [wave::column $table in$unit]
    set before [wave::at $times $plate [expr {$rise - 2e-9}]]
    set target [wave::at $times $input $fall]
    set step [expr {$target - $before}]
    if {abs($step) < 0.1} {
        puts stderr "sample: unit $unit tracked only [format %.1f [expr {1e3 * $step}]] mV, so its plate never left the input"
        exit 1
    }
    set residue [expr {100.0 * abs([wave::at $times $plate $fall] - $target) / abs($step)}]
    puts [format "unit %d at %.3f V: step %+.1f mV, residue %.5f %%" $unit $target [expr {1e3 * $step}] $residue]
    set worst [expr {max($worst, $residue)}]
}
puts [format "residue_pct = %.6f" $worst]
