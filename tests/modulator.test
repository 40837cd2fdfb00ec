package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib modulator.tcl]

proc write_table {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A four-cycle record at 100 ns: codes 3, 5, 8, 0 on the bits, x1 from -0.1 to +0.2 V.
set record [write_table [makeFile {} record.txt] [join {
    {time code0 code1 code2 code3 x1p x1n}
    {0 1.2 1.2 0 0 0.55 0.65}
    {1e-7 1.2 0 1.2 0 0.6 0.6}
    {2e-7 0 0 0 1.2 0.7 0.5}
    {3e-7 0 0 0 0 0.6 0.4}
} \n]]

test read-1 {columns by name} -body {
    dict get [wave::read $record] code2
} -result {0 1.2 0 0}

test read-2 {missing file fails} -body {
    wave::read /nonexistent/record.txt
} -returnCodes error -match glob -result {no waveform file*}

test read-3 {garbled value fails} -body {
    wave::read [write_table [makeFile {} bad.txt] "time a\n0 1\n1e-7 x\n"]
} -returnCodes error -match glob -result {*is not a number}

test read-4 {short row fails} -body {
    wave::read [write_table [makeFile {} short.txt] "time a b\n0 1 2\n1e-7 3\n"]
} -returnCodes error -match glob -result {*has 2 values for 3 names}

test read-5 {empty file fails} -body {
    wave::read [write_table [makeFile {} empty.txt] ""]
} -returnCodes error -match glob -result {*holds no samples}

test codes-1 {bits weigh 1, 2, 4, 8 in order} -body {
    dsm::codes [wave::read $record] {code0 code1 code2 code3} 0 1e-7 4 0.6
} -result {3 5 8 0}

test codes-2 {a missing bit column fails} -body {
    dsm::codes [wave::read $record] {code0 code9} 0 1e-7 4 0.6
} -returnCodes error -match glob -result {waveform has no column code9*}

test codes-3 {reading past the record fails} -body {
    dsm::codes [wave::read $record] {code0} 0 1e-7 5 0.6
} -returnCodes error -match glob -result {*outside the waveform}

test at-1 {interpolates between samples} -body {
    format %.3f [wave::at {0 1 2} {0 10 30} 1.5]
} -result 20.000

test mean-1 {plain mean} -body {
    dsm::mean {3 5 8 0}
} -result 4.0

test mean-2 {mean of nothing fails} -body {
    dsm::mean {}
} -returnCodes error -result {mean of nothing}

test corrected-1 {x1 rising adds Cf1/Cs1 dx1 / (cycles lsb)} -body {
    # 4 x 0.25 V / (4 cycles x 0.125 V) = 2 codes
    dsm::corrected_mean {3 5 8 0} -0.1 0.15 0.5
} -result 6.0

test corrected-2 {x1 falling subtracts} -body {
    dsm::corrected_mean {3 5 8 0} 0.15 -0.1 0.5
} -result 2.0

test ideal-1 {ideal codes of the three levels} -body {
    lmap vin {-0.4 0 0.4} {format %.4f [dsm::ideal_code $vin 0.5]}
} -result {0.8000 4.0000 7.2000}

test error-1 {a code of 0.08 above ideal is 1% of full scale} -body {
    format %.3f [dsm::code_error_pct 7.28 0.4 0.5]
} -result 1.000

test error-2 {below ideal is negative} -body {
    format %.3f [dsm::code_error_pct 0.72 -0.4 0.5]
} -result -1.000

test gain-1 {ideal means give zero} -body {
    format %.4f [dsm::gain_error_pct {-0.4 0 0.4} {0.8 4.0 7.2} 0.5]
} -result 0.0000

test gain-2 {a 2% steep slope, levels in any order} -body {
    list [format %.3f [dsm::gain_error_pct {-0.4 0 0.4} {0.736 4.0 7.264} 0.5]] \
        [format %.3f [dsm::gain_error_pct {0.4 -0.4 0} {7.264 0.736 4.0} 0.5]]
} -result {2.000 2.000}

test gain-3 {a shallow slope is negative} -body {
    format %.3f [dsm::gain_error_pct {-0.4 0.4} {0.864 7.136} 0.5]
} -result -2.000

test gain-4 {one level fails} -body {
    dsm::gain_error_pct {0.4} {7.2} 0.5
} -returnCodes error -match glob -result {gain needs two*}

test worst-1 {largest magnitude in both orders, sign kept} -body {
    list [dsm::worst {0.2 -0.7 0.5}] [dsm::worst {0.5 -0.7 0.2}] [dsm::worst {-0.3 0.9}] [dsm::worst {0.9 -0.3}]
} -result {-0.7 -0.7 0.9 0.9}

test worst-2 {worst of nothing fails} -body {
    dsm::worst {}
} -returnCodes error -result {worst of nothing}

test peak-1 {differential peak from the start time on} -body {
    format %.3f [dsm::peak_difference [wave::read $record] x1p x1n 1e-7]
} -result 0.200

test peak-2 {negative differences count by magnitude} -body {
    format %.3f [dsm::peak_difference [wave::read $record] x1n x1p 1e-7]
} -result 0.200

test sampled-1 {held peak once a cycle, the largest first} -body {
    format %.3f [dsm::sampled_peak [wave::read $record] x1p x1n 0 1e-7 2]
} -result 0.100

test sampled-2 {held peak once a cycle, the largest last, between samples ignored} -body {
    list [format %.3f [dsm::sampled_peak [wave::read $record] x1p x1n 0 1e-7 4]] \
        [format %.3f [dsm::sampled_peak [wave::read $record] x1p x1n 0.5e-7 1e-7 2]]
} -result {0.200 0.100}

test sampled-3 {a sample past the record fails} -body {
    dsm::sampled_peak [wave::read $record] x1p x1n 0 1e-7 5
} -returnCodes error -result {time 4e-7 lies outside the waveform}

cleanupTests
