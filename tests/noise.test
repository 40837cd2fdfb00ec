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

cleanupTests
