package require tcltest
namespace import tcltest::*
set argv0 ""
source [file join [file dirname [info script]] .. scripts reltol_check.tcl]

# A level folder with a deck and a record of six cycles of 100 ns from clk at 10 ns, released at 230 ns.
# Code k of codes is set 10 to 70 ns after rising edge k + 1; x1 and y rise to their peaks in cycle 4.
proc level {name codes x1 y {deck ""}} {
    set folder [file join [temporaryDirectory] reltol $name]
    file delete -force $folder
    file mkdir $folder
    if {$deck eq ""} {
        set deck "vsup vdd 0 1.2\nvclk clk_src 0 pulse(0 1.2 9.75e-9 0.5n 0.5n 4.95e-8 100e-9)\nvrst rst_src 0 pwl(0 0 230n 0 230.5n 1.2)\n"
    }
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set lines [list "time code0 code1 code2 code3 x1p x1n yp yn"]
    for {set step 0} {$step <= 660} {incr step} {
        set t [expr {$step * 1e-9}]
        set cycle [expr {($step - 10) / 100}]
        set code [expr {$step >= 20 && ($step - 10) % 100 >= 10 && ($step - 10) % 100 <= 70 && $cycle >= 1 ? [lindex $codes [expr {$cycle - 1}]] : 0}]
        set bits [lmap b {0 1 2 3} {expr {($code >> $b) & 1 ? 1.2 : 0.0}}]
        set peak [expr {$step >= 410 && $step <= 450 ? 1.0 : 0.5}]
        lappend lines [join [concat $t $bits 0.6 [expr {0.6 - $peak * $x1}] [expr {0.6 + $peak * $y / 2}] [expr {0.6 - $peak * $y / 2}]]]
    }
    set handle [open [file join $folder wave.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

test reltol-1 {codes after release are read where mod_dc reads them} -body {
    dict get [reltol::figures [level a {1 2 3 4 5 6} 0.2 0.3]] codes
} -result {3 4 5 6}

test reltol-2 {peaks of x1 and y from release on} -body {
    set f [reltol::figures [level a {1 2 3 4 5 6} 0.2 0.3]]
    format "%.3f %.3f" [dict get $f x1] [dict get $f y]
} -result {0.200 0.300}

test reltol-3 {the same record agrees} -body {
    lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.3] [level b {1 2 3 4 5 6} 0.2 0.3]] 1
} -result 1

test reltol-4 {one code apart after release fails} -body {
    lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.3] [level b {1 2 3 4 8 6} 0.2 0.3]] 1
} -result 0

test reltol-5 {a code apart before release does not count} -body {
    lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.3] [level b {7 2 3 4 5 6} 0.2 0.3]] 1
} -result 1

test reltol-6 {y peak 2% apart fails in either order, 0.5% passes} -body {
    list [lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.3] [level b {1 2 3 4 5 6} 0.2 0.306]] 1] \
        [lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.306] [level b {1 2 3 4 5 6} 0.2 0.3]] 1] \
        [lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.3] [level b {1 2 3 4 5 6} 0.2 0.3015]] 1]
} -result {0 0 1}

test reltol-7 {x1 peak 2% apart fails} -body {
    lindex [reltol::compare [level a {1 2 3 4 5 6} 0.2 0.3] [level b {1 2 3 4 5 6} 0.204 0.3]] 1
} -result 0

test reltol-8 {a missing record fails} -body {
    set folder [level a {1 2 3 4 5 6} 0.2 0.3]
    file delete [file join $folder wave.txt]
    reltol::figures $folder
} -returnCodes error -match glob -result {no waveform file*}

test reltol-9 {a deck without its clock fails} -body {
    reltol::figures [level a {1 2 3 4 5 6} 0.2 0.3 "vsup vdd 0 1.2\nvrst rst_src 0 pwl(0 0 230n 0 230.5n 1.2)\n"]
} -returnCodes error -result {reltol: /*}  -match glob

test reltol-10 {a garbled supply fails} -body {
    reltol::figures [level a {1 2 3 4 5 6} 0.2 0.3 "vsup vdd 0 one\nvclk clk_src 0 pulse(0 1.2 9.75e-9 0.5n 0.5n 4.95e-8 100e-9)\nvrst rst_src 0 pwl(0 0 230n 0 230.5n 1.2)\n"]
} -returnCodes error -result {reltol: 'one' is not a number}

test reltol-11 {suffixes scale} -body {
    lmap word {0.5n 2meg 1e-7} {format %.3g [reltol::number $word]}
} -result {5e-10 2e+06 1e-07}

removeDirectory reltol
cleanupTests
