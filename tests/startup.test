package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib startup.tcl]

# A waveform sampled every 0.5 us up to 30 us: before until t_change, after from then on.
proc waveform {before after t_change} {
    set samples {}
    for {set k 0} {$k <= 60} {incr k} {
        set time [expr {$k * 0.5e-6}]
        lappend samples [list $time [expr {$time < $t_change - 1e-12 ? $before : $after}]]
    }
    return $samples
}

test settle-1 {rising into the band: last sample outside it, from the ramp end} -body {
    format %.2e [startup::settle_time [waveform 0.0 40e-6 12e-6] 10e-6 0.1]
} -result 1.50e-06

test settle-2 {falling into the band from above} -body {
    format %.2e [startup::settle_time [waveform 80e-6 40e-6 15e-6] 10e-6 0.1]
} -result 4.50e-06

test settle-3 {a value inside the band throughout gives zero} -body {
    startup::settle_time [waveform 41e-6 40e-6 15e-6] 10e-6 0.1
} -result 0.0

test settle-4 {a zero final value is refused} -body {
    startup::settle_time [waveform 1e-6 0.0 15e-6] 10e-6 0.1
} -returnCodes error -match glob -result {*final value is zero*}

test settle-5 {a single sample is refused} -body {
    startup::settle_time {{0 1}} 10e-6 0.1
} -returnCodes error -match glob -result {*fewer than two samples*}

test live-1 {leakage instead of the design current is dead} -body {
    lindex [startup::live_check 2e-9 41e-6] 0
} -result 1

test live-2 {half the design current is still dead, 60% of it is live} -body {
    list [lindex [startup::live_check 19e-6 41e-6] 0] [lindex [startup::live_check 25e-6 41e-6] 0]
} -result {1 0}

test live-3 {deviation in percent of the design value} -body {
    format %.2f [lindex [startup::live_check 30e-6 40e-6] 1]
} -result 25.00

test live-4 {a design current that is not positive is refused} -body {
    startup::live_check 30e-6 0
} -returnCodes error -match glob -result {*not positive*}

test summary-1 {the later cell sets the start-up time, in either order} -body {
    set early [list [waveform 0.0 40e-6 11e-6] 40e-6]
    set late [list [waveform 0.0 40e-6 14e-6] 40e-6]
    list [format %.2e [lindex [startup::summary [list $early $late] 10e-6 1e-3] 0]] \
        [format %.2e [lindex [startup::summary [list $late $early] 10e-6 1e-3] 0]]
} -result {3.50e-06 3.50e-06}

test summary-2 {a dead cell reads the dead time and is named, in either order} -body {
    set live [list [waveform 0.0 40e-6 11e-6] 40e-6]
    set dead [list [waveform 2e-9 2e-9 11e-6] 40e-6]
    list [startup::summary [list $live $dead] 10e-6 1e-3] [lindex [startup::summary [list $dead $live] 10e-6 1e-3] 2]
} -result {{0.001 99.995 2} 1}

test summary-3 {the larger deviation from design is kept, in either order} -body {
    set near [list [waveform 0.0 39e-6 11e-6] 40e-6]
    set far [list [waveform 0.0 30e-6 11e-6] 40e-6]
    list [format %.1f [lindex [startup::summary [list $near $far] 10e-6 1e-3] 1]] \
        [format %.1f [lindex [startup::summary [list $far $near] 10e-6 1e-3] 1]]
} -result {25.0 25.0}

cleanupTests
