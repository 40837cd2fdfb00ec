package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib ota.tcl]

# SYNTHETIC SWEEP
# The swept summing node falls as the sweep rises, and the output is gain times the difference, clipped
# at clip.
proc sweep {gain clip} {
    set rows {}
    for {set k 0} {$k <= 40} {incr k} {
        set source [expr {0.2 + ($k - 20) * 2e-5}]
        set sum [expr {0.2 - $source}]
        set out [expr {max(-$clip, min($clip, $gain * $sum))}]
        lappend rows [list $source $out $sum]
    }
    return $rows
}

configure -tmpdir [file join [pwd] [file dirname [info script]] .. build tests]
file mkdir [temporaryDirectory]

test sweep-1 {points come out ordered by summing-node difference} -body {
    set levels [ota::sweep_levels [sweep 1000.0 1.0]]
    list [llength $levels] [format %.5f [lindex $levels 0 0]] [format %.3f [lindex $levels 0 1]] \
        [format %.5f [lindex $levels end 2]]
} -result {41 -0.00040 -0.400 0.00040}

test sweep-2 {a sweep of gain 1000 reads 60 dB, and a clip at 0.3 V sets the swing} -body {
    lassign [ota::gain_swing [ota::sweep_levels [sweep 1000.0 0.3]]] gain swing
    list [format %.2f $gain] [format %.1f $swing]
} -result {60.00 300.0}

test sweep-3 {half the gain reads 6 dB lower} -body {
    format %.2f [lindex [ota::gain_swing [ota::sweep_levels [sweep 500.0 1.0]]] 0]
} -result 53.98

test sweep-4 {a sweep of two points is refused} -body {
    ota::sweep_levels {{0.2 0.0 0.0} {0.2001 -0.1 -0.0001}}
} -returnCodes error -match glob -result {*a sweep of 2 points}

test gain-swing-1 {linear transfer: 60 dB and the whole staircase as swing} -body {
    set means {}
    foreach level {-0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4} {
        lappend means [list $level $level [expr {$level / 1000.0}]]
    }
    lassign [ota::gain_swing $means] gain swing
    list [format %.2f $gain] [format %.1f $swing]
} -result {60.00 400.0}

test gain-swing-2 {half the gain reads 6 dB lower} -body {
    set means {}
    foreach level {-0.1 0.0 0.1} {
        lappend means [list $level $level [expr {$level / 500.0}]]
    }
    format %.2f [lindex [ota::gain_swing $means] 0]
} -result 53.98

# Incremental gain 1000 inside the knee, 400 beyond it.
proc compressed {knee_positive knee_negative} {
    set means {}
    set sum 0.0
    set out 0.0
    set points [list [list 0.0 0.0]]
    foreach step {1 2 3 4 5 6} {
        set out [expr {$step * 0.1}]
        set gain [expr {$out > $knee_positive + 1e-9 ? 400.0 : 1000.0}]
        set sum [expr {$sum + 0.1 / $gain}]
        lappend points [list $out $sum]
    }
    set sum 0.0
    foreach step {1 2 3 4 5 6} {
        set out [expr {-$step * 0.1}]
        set gain [expr {-$out > $knee_negative + 1e-9 ? 400.0 : 1000.0}]
        set sum [expr {$sum - 0.1 / $gain}]
        lappend points [list $out $sum]
    }
    foreach point [lsort -real -index 0 $points] {
        lappend means [list [lindex $point 0] {*}$point]
    }
    return $means
}

test gain-swing-3 {compression on the positive side sets the swing} -body {
    format %.1f [lindex [ota::gain_swing [compressed 0.3 0.5]] 1]
} -result 300.0

test gain-swing-4 {compression on the negative side sets the swing} -body {
    format %.1f [lindex [ota::gain_swing [compressed 0.5 0.3]] 1]
} -result 300.0

test gain-swing-5 {an inverted transfer is refused} -body {
    set means {}
    foreach level {-0.1 0.0 0.1} {
        lappend means [list $level $level [expr {-$level / 1000.0}]]
    }
    ota::gain_swing $means
} -returnCodes error -match glob -result {*not positive*}

test anchor-1 {largest difference in mV, whichever node holds it} -body {
    list [format %.3f [ota::anchor_error {{0.300 0.3006} {0.350 0.344}}]] \
        [format %.3f [ota::anchor_error {{0.350 0.344} {0.300 0.3006}}]]
} -result {6.000 6.000}

test anchor-2 {a 6 mV error is reported above the 5 mV row} -body {
    expr {[ota::anchor_error {{0.2500 0.2560}}] > 5.0}
} -result 1

test anchor-3 {an entry without its op value is refused} -body {
    ota::anchor_error {{0.3}}
} -returnCodes error -match glob -result {*not a transient and op pair*}

test anchor-4 {a record short of a node is refused} -body {
    ota::anchor_error {{0.30 0.30} {0.61 0.61}} 3
} -returnCodes error -match glob -result {*2 anchored nodes, expected 3}

test anchor-5 {a 6 mV output error in a full record is reported} -body {
    format %.3f [ota::anchor_error {{0.30 0.30} {0.17 0.17} {0.610 0.616}} 3]
} -result 6.000

test read-1 {a missing file fails with its name} -body {
    ota::read_wrdata [file join [temporaryDirectory] no_such.dat] 3
} -returnCodes error -match glob -result {ota: no data file *no_such.dat}

test read-2 {a garbled value fails with its line} -body {
    ota::read_wrdata [makeFile "0 1 0 2 0 3\n1e-9 x 1e-9 2 1e-9 3" garbled.dat] 3
} -returnCodes error -match glob -result {*line 2 holds 'x', not a number}

test read-3 {a short line fails} -body {
    ota::read_wrdata [makeFile "0 1 0 2" short.dat] 3
} -returnCodes error -match glob -result {*line 1 has 4 fields, expected 6}

test read-4 {columns come out as time and one value per vector} -body {
    ota::read_wrdata [makeFile " 0 1 0 2 0 3\n 1e-9 4 1e-9 5 1e-9 6" good.dat] 3
} -result {{0 1 2 3} {1e-9 4 5 6}}

cleanupTests
