# Worst settling time of x1 over the integrating phases of the int1_settle run.

set root [pwd]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib settle.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "int1_settle: run it through signoff"
    exit 1
}
set table [wave::read [file join $env(SIGNOFF_DIR) wave.txt]]
set times [wave::column $table time]
set x1 [wave::column $table x1]
set p2 [wave::column $table p2]
set half [expr {$env(SIGNOFF_VDD) / 2}]

# Reset ends in cycle 3, and the output common mode needs about ten cycles to settle after it, as in the
# settle-in of mod_dc. The phases 2 of cycles 16 to 19 hold two rising and two falling steps after that.
set worst 0
set after 1640e-9
foreach cycle {16 17 18 19} {
    set rise [settle::crossing $times $p2 $half rise $after]
    set fall [settle::crossing $times $p2 $half fall $rise]
    set step [expr {[wave::at $times $x1 $fall] - [wave::at $times $x1 $rise]}]
    set time [settle::time $times $x1 $rise $fall 0.002]
    puts [format "cycle %d: step %+.1f mV, settled in %.2f ns of a %.2f ns phase" \
        $cycle [expr {1e3 * $step}] [expr {1e9 * $time}] [expr {1e9 * ($fall - $rise)}]]
    set worst [expr {max($worst, $time)}]
    set after $fall
}
puts [format "settle_ns = %.3f" [expr {1e9 * $worst}]]
