# Effective capacitance of int1's DAC units in an extracted core, with their top-plate couplings:
# tclsh scripts/unit_weights.tcl NETLIST [CMIM_FARADS_PER_UNIT]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib blocks.tcl]
source [file join $root benches lib loop_model.tcl]

lassign $argv netlist unit
if {$netlist eq ""} {
    puts stderr "usage: tclsh scripts/unit_weights.tcl NETLIST \[CMIM_FARADS_PER_UNIT\]"
    exit 1
}
# The typical corner's 9.07 um unit, from the model's parts deck
if {$unit eq ""} {
    set unit 124.85e-15
}
if {[catch {
    set core [loopmodel::flatten [blocks::text_of $netlist] frontend]
    # Every geometry scales with its area from the unit's, which is close enough for a spread.
    set cmim [dict create]
    foreach geometry [loopmodel::geometries $core] {
        lassign $geometry w l
        dict set cmim $geometry [expr {$unit * $w * $l / (9070.0 * 9070.0)}]
    }
    set caps [loopmodel::stage_caps $core $cmim {x1p x1n}]
} message]} {
    puts stderr "unit_weights: $message"
    exit 1
}
set units {}
foreach k {0 1 2 3 4 5 6 7} p [dict get $caps unit_p] n [dict get $caps unit_n] {
    lappend units [expr {($p + $n) / 2.0}]
    puts [format "unit %d: p %.3f fF, n %.3f fF, mean %.3f fF" $k [expr {1e15 * $p}] [expr {1e15 * $n}] [expr {1e15 * ($p + $n) / 2.0}]]
}
set mean [expr {[tcl::mathop::+ {*}$units] / 8.0}]
set spread [expr {100.0 * ([tcl::mathfunc::max {*}$units] - [tcl::mathfunc::min {*}$units]) / $mean}]
puts [format "Cf1 p %.2f fF, n %.2f fF" [expr {1e15 * [dict get $caps feedback_p]}] [expr {1e15 * [dict get $caps feedback_n]}]]
puts [format "unit spread, largest less smallest of the side means: %.3f%% of their mean" $spread]
