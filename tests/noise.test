package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib noise.tcl]

proc flat {low high points level} {
    set freqs {}
    set density {}
    for {set k 0} {$k < $points} {incr k} {
        lappend freqs [expr {$low * ($high / $low) ** ($k / ($points - 1.0))}]
        lappend density $level
    }
    return [list $freqs $density]
}

test integrate-1 {white density over a band} -body {
    lassign [flat 10 1e9 200 1e-16] freqs density
    format %.4g [noise::integrate $freqs $density 1e3 1e5]
} -result 9.9e-12

test integrate-2 {a 1/f density gives ln(high/low) per decade pair} -body {
    set freqs {}
    set density {}
    for {set k 0} {$k <= 4000} {incr k} {
        set f [expr {10 ** (1 + $k / 1000.0)}]
        lappend freqs $f
        lappend density [expr {1e-12 / $f}]
    }
    format %.4f [expr {[noise::integrate $freqs $density 100 1e4] / 1e-12}]
} -result 4.6052

test integrate-3 {a band outside the spectrum fails} -body {
    lassign [flat 10 1e6 20 1e-16] freqs density
    noise::integrate $freqs $density 1 1e5
} -returnCodes error -match glob -result {band*outside the spectrum*}

test integrate-4 {falling frequencies fail} -body {
    noise::integrate {10 100 50 1000} {1 1 1 1} 10 1000
} -returnCodes error -match glob -result {frequencies must rise*}

test integrate-5 {negative density fails} -body {
    noise::integrate {10 100 1000} {1 -1 1} 10 1000
} -returnCodes error -result {a noise density cannot be negative}

test integrate-6 {garbled lists fail} -body {
    noise::integrate {10 100} {1} 10 100
} -returnCodes error -match glob -result {noise needs equal lists*}

test sampled-1 {white noise to 100 MHz: in band plus 1/osr of the rest} -body {
    lassign [flat 1 1e8 2000 1e-16] freqs density
    # 1e-16 (156.25e3 - 1) + 1e-16 (1e8 - 156.25e3) / 32
    format %.4g [noise::sampled_inband $freqs $density 156.25e3 32]
} -result 3.276e-10

test ktc-1 {1 pF at 358.15 K and OSR 32 gives 24.9 uV} -body {
    format %.2f [expr {1e6 * sqrt([noise::ktc 358.15 1e-12 32])}]
} -result 24.86

test ktc-2 {halving the capacitor doubles the power} -body {
    format %.4f [expr {[noise::ktc 300 0.5e-12 32] / [noise::ktc 300 1e-12 32]}]
} -result 2.0000

test ktc-3 {zero capacitance fails} -body {
    noise::ktc 300 0 32
} -returnCodes error -match glob -result {kT/C needs*}

test stage-1 {int2 noise through g1 = 0.25 at OSR 32} -body {
    # 16 x mean of 4 sin^2 over the band, about 16 x 4 (pi/64)^2 / 3
    format %.4f [noise::second_stage_factor 0.25 32]
} -result 0.0514


# SAMPLING UNITS FROM A NETLIST

set flat_netlist {
.subckt frontend a b vss
X1 topp n1 cap_cmim l=9.07u w=9.07u
X2 topp n2 cap_cmim l=9.07u w=9.07u m=2
X3 topn n3 cap_cmim l=9.07u w=9.07u
X4 n4 topp cap_cmim l=9.07u w=9.07u
X5 topn n5 vss vss sg13_lv_nmos w=1u l=0.13u
.ends frontend
}

set deep_netlist {
.subckt slice top bottom
XCP top bottom cap_cmim w=9.07u
+ l=9.07u m=1
.ends slice
.subckt pair left right
xa left k slice
xb right k slice
.ends pair
.subckt frontend a b
xp topp topn pair
xq topp other pair
.ends frontend
}

test units-1 {a flat extraction: units by their top plate, m counted} -body {
    set found [noise::cmim_on $flat_netlist frontend {topp topn}]
    list [llength [dict get $found topp]] [llength [dict get $found topn]] [lindex [dict get $found topp] 1]
} -result {2 1 {9.07e-6 9.07e-6 2}}

test units-2 {a schematic: units found through two levels of subcircuits} -body {
    set found [noise::cmim_on $deep_netlist frontend {topp topn}]
    list [llength [dict get $found topp]] [llength [dict get $found topn]]
} -result {2 1}

test units-3 {eight units per side of 125 fF make 1 pF, unequal sides kept apart} -body {
    set unit [list 9.07e-6 9.07e-6 1]
    set found [dict create topp [lrepeat 8 $unit] topn [lrepeat 4 $unit]]
    lmap value [noise::unit_sum $found 125e-15 9.07e-6] {format %.3e $value}
} -result {1.000e-12 5.000e-13}

test units-4 {a unit of another size is refused} -body {
    noise::unit_sum [dict create topp {{9.07e-6 9.07e-6 1}} topn {{12e-6 9.07e-6 1}}] 125e-15 9.07e-6
} -returnCodes error -match glob -result {*not the reference*}

test units-5 {a side without units is refused} -body {
    noise::unit_sum [noise::cmim_on $flat_netlist frontend {topp}] 125e-15 9.07e-6
} -returnCodes error -match glob -result {*no unit capacitor on topn}

test units-6 {a netlist without the cell is refused} -body {
    noise::cmim_on $flat_netlist core {topp topn}
} -returnCodes error -match glob -result {*no subcircuit core*}

test units-7 {a garbled length is refused} -body {
    noise::cmim_on {
.subckt frontend a
X1 topp n1 cap_cmim l=9.07q w=9.07u
.ends
} frontend {topp}
} -returnCodes error -match glob -result {*is not a length}

# int2core's own schematic level over its leaf cells: Ci2 as one instance of m = 8 beside the eight DAC
# units on each top plate, and Cf2 on the summing nodes, which is not sampled.
set int2_leaves {
.subckt int2in topp topn inp inn ginp ginn gsh bp vss
XCP topp bp cap_cmim w=4.03u l=4.03u m=8
XCN topn bn cap_cmim w=4.03u l=4.03u m=8
.ends
.subckt dac2slice topp topn inp inn ginp ginn vrefp vrefn gpp gpn gnp gnn vdd vss
XCP topp bp cap_cmim w=4.03u l=4.03u m=1
XCN topn bn cap_cmim w=4.03u l=4.03u m=1
.ends
}
proc int2core_text {} {
    set handle [open [file join [file dirname [info script]] .. spice int2core.sp]]
    set text [read $handle]
    close $handle
    return $text
}
set int2core_text [int2core_text]

test units-8 {int2 from its schematic: Ci2's eight units and the DAC's eight on each side, 400 fF} -body {
    set found [noise::cmim_on "$int2_leaves\n$int2core_text" int2core {topp topn}]
    list [noise::unit_count $found topp] [noise::unit_count $found topn] [llength [dict get $found topp]] \
        [lmap value [noise::unit_sum $found 25e-15 4.03e-6] {format %.4e $value}]
} -result {16 16 9 {4.0000e-13 4.0000e-13}}

test units-9 {int2 from a flat extraction with Ci2 merged and one n unit left off} -body {
    set lines {{.subckt int2core topp topn sp sn yp yn bp}
        {X1 topp bp cap_cmim w=4.03u l=4.03u m=8}
        {X2 topn xci_bn cap_cmim w=4.03u l=4.03u m=8}
        {X3 sp yp cap_cmim w=4.03u l=4.03u m=8}}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend lines "X1$k topp xu${k}_bp cap_cmim w=4.03u l=4.03u"
        if {$k != 5} {
            lappend lines "X2$k topn xu${k}_bn cap_cmim w=4.03u l=4.03u"
        }
    }
    lappend lines .ends
    set found [noise::cmim_on [join $lines \n] int2core {topp topn}]
    list [noise::unit_count $found topp] [noise::unit_count $found topn] \
        [lmap value [noise::unit_sum $found 25e-15 4.03e-6] {format %.4e $value}]
} -result {16 15 {4.0000e-13 3.7500e-13}}

test units-10 {int1's unit size is refused for int2's units} -body {
    noise::unit_sum [noise::cmim_on "$int2_leaves\n$int2core_text" int2core {topp topn}] 125e-15 9.07e-6
} -returnCodes error -match glob -result {*not the reference*}

cleanupTests
