package require tcltest
namespace import ::tcltest::*

set benches [file join [file dirname [file normalize [info script]]] .. benches]
source [file join $benches lib wave.tcl]
source [file join $benches lib matching.tcl]

# SYNTHETIC RECORD
# Unit k takes a triangular current pulse of 2 ns whose area is capacitance(k) * step while its plate
# moves by step. The trapezoidal integral of a triangle sampled at its corners is exact.
proc write_record {path capacitances step} {
    set handle [open $path w]
    set names {time}
    set count [llength $capacitances]
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend names i$unit
    }
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend names bp$unit
    }
    puts $handle $names
    foreach time {0 1e-9 2e-9 3e-9 4e-9 10e-9} shape {0 0 1 0 0 0} moved {0 0 0.5 1 1 1} {
        set row [list $time]
        foreach capacitance $capacitances {
            lappend row [expr {$shape * $capacitance * $step / 1e-9}]
        }
        foreach capacitance $capacitances {
            lappend row [expr {0.35 + $moved * $step}]
        }
        puts $handle $row
    }
    close $handle
}

set folder [makeDirectory unit_match]
set record [file join $folder units.txt]

# Eight units of 125 fF, alternately 0.1% high and low.
set alternate {}
foreach sign {1 -1 1 -1 1 -1 1 -1} {
    lappend alternate [expr {125e-15 * (1 + $sign * 0.001)}]
}

test charge-1 {a 0.5 V step on 125 fF gives 62.5 fC} -body {
    write_record $record [lrepeat 8 125e-15] 0.5
    format %.4f [expr {1e15 * [dict get [matching::units [wave::read $record] 8] charge]}]
} -result 62.5000

test charge-2 {a falling step gives negative charge and the same capacitance} -body {
    write_record $record [lrepeat 8 125e-15] -0.5
    set units [matching::units [wave::read $record] 8]
    list [format %.4f [expr {1e15 * [dict get $units charge]}]] [format %.4f [expr {1e15 * [dict get $units capacitance]}]]
} -result {-62.5000 125.0000}

test spread-1 {units 0.1% high and low: sigma over mean is 0.1% times sqrt(8/7)} -body {
    write_record $record $alternate 0.5
    format %.5f [dict get [matching::units [wave::read $record] 8] spread_pct]
} -result [format %.5f [expr {0.1 * sqrt(8.0 / 7)}]]

test spread-2 {equal units have no spread} -body {
    write_record $record [lrepeat 8 125e-15] 0.5
    dict get [matching::units [wave::read $record] 8] spread_pct
} -result 0.0

test spread-3 {one unit 1% off among seven equal ones} -body {
    format %.5f [matching::spread_pct [list 101 100 100 100 100 100 100 100]]
} -result [format %.5f [expr {100 * sqrt(0.125) / 100.125}]]

test kit-1 {a 9.07 um square unit: 1% over 9.07} -body {
    format %.5f [matching::kit_spread_pct [expr {9.07 * 9.07}]]
} -result 0.11025

test area-1 {area of the unit read from its cell} -body {
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    puts $handle ".subckt other a b\nXCP a b cap_cmim w=20u l=20u m=1\n.ends"
    puts $handle ".subckt dac1slice topp topn inp\nXCP topp bp cap_cmim w=9.07u l=8u m=1\n.ends"
    close $handle
    format %.3f [matching::unit_area $netlist dac1slice xcp]
} -result 72.560

test area-2 {a cell without the capacitor is refused} -body {
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    puts $handle ".subckt dac1slice topp topn inp\nXCN topn bn cap_cmim w=9.07u l=9.07u m=1\n.ends"
    close $handle
    matching::unit_area $netlist dac1slice xcp
} -returnCodes error -match glob -result {*no xcp in subcircuit*}

test record-1 {a missing record fails} -body {
    matching::units [wave::read [file join $folder absent.txt]] 8
} -returnCodes error -match glob -result {*no waveform file*}

test record-2 {a record with a word in place of a current fails} -body {
    write_record $record [lrepeat 8 125e-15] 0.5
    set handle [open $record]
    set text [read $handle]
    close $handle
    set handle [open $record w]
    puts -nonewline $handle [regsub {\n2e-9 \S+} $text "\n2e-9 1.2.3"]
    close $handle
    matching::units [wave::read $record] 8
} -returnCodes error -match glob -result {*is not a number*}

test record-3 {a record that stops mid-pulse fails} -body {
    write_record $record [lrepeat 8 125e-15] 0.5
    set handle [open $record]
    set lines [lrange [split [string trim [read $handle]] \n] 0 3]
    close $handle
    set handle [open $record w]
    puts $handle [join $lines \n]
    close $handle
    matching::units [wave::read $record] 8
} -returnCodes error -match glob -result {*still carries*}

test record-4 {a record of seven units fails} -body {
    write_record $record [lrepeat 7 125e-15] 0.5
    matching::units [wave::read $record] 8
} -returnCodes error -match glob -result {*no column i8*}

test record-5 {plates that never move fail} -body {
    write_record $record [lrepeat 8 125e-15] 0.0
    matching::units [wave::read $record] 8
} -returnCodes error -match glob -result {*never switched*}

test record-6 {charge against the step's sign fails} -body {
    write_record $record [lrepeat 8 -125e-15] 0.5
    matching::units [wave::read $record] 8
} -returnCodes error -match glob -result {*on a step of*}

cleanupTests
