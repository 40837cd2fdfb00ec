package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib tap_recovery.tcl]

# SYNTHETIC WAVEFORMS
# Clock rises at 3 ns; a tap is kicked at the edge and decays with tau.
proc write_waveform {path kicks {clock_rises 1}} {
    set channel [open $path w]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 50e-12}]
        if {$clock_rises} {
            set clock [expr {$t < 3e-9 ? 0.0 : ($t < 3.5e-9 ? 1.2 * ($t - 3e-9) / 0.5e-9 : 1.2)}]
        } else {
            set clock [expr {$t < 3e-9 ? 1.2 : ($t < 3.5e-9 ? 1.2 * (3.5e-9 - $t) / 0.5e-9 : 0.0)}]
        }
        set line [list $t $clock]
        foreach {base amplitude tau} $kicks {
            set value $base
            if {$t >= 3.25e-9} {
                set value [expr {$base + $amplitude * exp(-($t - 3.25e-9) / $tau)}]
            }
            lappend line $t $value
        }
        puts $channel $line
    }
    close $channel
}

set dir [makeDirectory tap_recovery]
set file [file join $dir taps.txt]

test known_decay {10 mV kick, 5 ns tau, 0.2 mV band: 5 ln 50 ns after the edge} -body {
    write_waveform $file {0.709 -10e-3 5e-9 0.491 -1e-3 1e-9}
    format %.2f [expr {[tap_recovery::worst $file 2 0.2e-3] * 1e9}]
} -result [format %.2f [expr {5 * log(50)}]]

test positive_kick {a kick upward counts as well} -body {
    write_waveform $file {0.709 10e-3 5e-9 0.491 -1e-3 1e-9}
    format %.2f [expr {[tap_recovery::worst $file 2 0.2e-3] * 1e9}]
} -result [format %.2f [expr {5 * log(50)}]]

test worst_second {the slower tap wins when it comes second} -body {
    write_waveform $file {0.709 -1e-3 1e-9 0.491 -10e-3 4e-9}
    format %.2f [expr {[tap_recovery::worst $file 2 0.2e-3] * 1e9}]
} -result [format %.2f [expr {4 * log(50)}]]

test worst_first {the slower tap wins when it comes first} -body {
    write_waveform $file {0.709 -10e-3 4e-9 0.491 -1e-3 1e-9}
    format %.2f [expr {[tap_recovery::worst $file 2 0.2e-3] * 1e9}]
} -result [format %.2f [expr {4 * log(50)}]]

test quiet_tap {a kick inside the band recovers at once} -body {
    write_waveform $file {0.709 -0.1e-3 5e-9 0.491 0.05e-3 1e-9}
    tap_recovery::worst $file 2 0.2e-3
} -result 0.0

test falling_clock {a clock with no rising edge is refused} -body {
    write_waveform $file {0.709 -10e-3 5e-9 0.491 -1e-3 1e-9} 0
    tap_recovery::worst $file 2 0.2e-3
} -returnCodes error -match glob -result {*never rises*}

test unrecovered {a tap still out of the band at the end is reported} -body {
    write_waveform $file {0.709 -10e-3 50e-9 0.491 -1e-3 1e-9}
    catch {tap_recovery::worst $file 2 0.2e-3} message options
    list [dict get $options -errorcode] [string match {*still*mV away*} $message]
} -result {{TAP_RECOVERY UNRECOVERED} 1}

test missing_file {a missing file fails with its name} -body {
    tap_recovery::worst [file join $dir nothing.txt] 2 0.2e-3
} -returnCodes error -match glob -result {*no waveform file*nothing.txt}

test garbled_number {a column that is not a number fails} -body {
    set channel [open $file w]
    puts $channel "0 0 0 0.7 0 0.49"
    puts $channel "1e-9 0 1e-9 nan? 1e-9 0.49"
    puts $channel "2e-9 1.2 2e-9 0.7 2e-9 0.49"
    close $channel
    tap_recovery::worst $file 2 0.2e-3
} -returnCodes error -match glob -result {*line 2 holds 'nan?'*}

test short_row {a row with missing columns fails} -body {
    set channel [open $file w]
    puts $channel "0 0 0 0.7"
    close $channel
    tap_recovery::worst $file 2 0.2e-3
} -returnCodes error -match glob -result {*line 1 has 4 columns, expected 6*}

cleanupTests
