# Worst settling time of y over the integrating phases of the int2_settle run.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib settle.tcl]

namespace eval int2settle {
    variable period 100e-9      ;# the product's clock
    variable largest 0.234      ;# largest step of y in the loop, V
    variable tolerance 0.005
    variable guard 1e-9
}

# Settling of y in phase 2 of the cycles from 'after' on, one for each of directions (rise or fall), in a
# run whose phase 2 is stretched by the clock's low time alone. Returns a list of {step settled real
# stretched} per cycle, in volts and seconds, where real is the phase 2 of the product's clock. Fails
# where y has not settled before the real phase 2 ends. Cycles are numbered from first in messages.
proc int2settle::measure {times y p2 half after first directions} {
    variable period
    variable largest
    variable tolerance
    variable guard

    set rises {}
    set falls {}
    set from $after
    foreach direction $directions {
        set rise [settle::crossing $times $p2 $half rise $from]
        set fall [settle::crossing $times $p2 $half fall $rise]
        lappend rises $rise
        lappend falls $fall
        set from $fall
    }

    # The stretch is the clock's period beyond the product's, all of it in phase 2.
    if {[llength $rises] < 2} {
        error "the stretch needs two cycles or more"
    }
    set stretch [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) - $period}]
    set results {}
    set cycle $first
    foreach rise $rises fall $falls direction $directions {
        set stretched [expr {$fall - $rise}]
        set real [expr {$stretched - $stretch}]
        if {$real <= 0 || $stretched < 2 * $real} {
            error [format "phase 2 of %.2f ns is not stretched to twice the %.2f ns of the %.0f ns clock" \
                [expr {1e9 * $stretched}] [expr {1e9 * $real}] [expr {1e9 * $period}]]
        }

        # The final value is read 1 ns before p2 falls, ahead of the switches' charge.
        set end [expr {$fall - $guard}]
        set step [expr {[wave::at $times $y $end] - [wave::at $times $y $rise]}]
        if {abs($step) < $largest} {
            error [format "a step of %+.1f mV at %.2f ns is smaller than the loop's largest, %.0f mV" \
                [expr {1e3 * $step}] [expr {1e9 * $rise}] [expr {1e3 * $largest}]]
        }
        if {($direction eq "rise") != ($step > 0)} {
            error [format "cycle %d must %s, but y steps by %+.1f mV" $cycle $direction [expr {1e3 * $step}]]
        }

        set settled [settle::time $times $y $rise $end $tolerance]
        if {$settled >= $real} {
            error [format "y has not settled when phase 2 ends: %.2f ns after p2 rises at %.2f ns, in a %.2f ns phase" \
                [expr {1e9 * $settled}] [expr {1e9 * $rise}] [expr {1e9 * $real}]]
        }
        lappend results [list $step $settled $real $stretched]
        incr cycle
    }
    return $results
}

proc int2settle::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "int2_settle: run it through signoff"
        exit 1
    }
    if {[catch {
        set table [wave::read [file join $env(SIGNOFF_DIR) wave.txt]]
        set times [wave::column $table time]
        set y [wave::column $table y]
        set p2 [wave::column $table p2]
        set half [expr {$env(SIGNOFF_VDD) / 2.0}]

        # OTA2's output common mode settles over the first cycles whether reset is on or not, and comes
        # within about 10 mV by cycle 16 at tt_1v20_27c. Cycles 16 to 19 begin at 2410 ns and hold two
        # falling and two rising steps.
        int2settle::measure $times $y $p2 $half 2410e-9 16 {fall rise fall rise}
    } results]} {
        puts stderr "int2_settle: $results"
        exit 1
    }

    set worst 0
    foreach cycle {16 17 18 19} result $results {
        lassign $result step settled real stretched
        puts [format "cycle %d: step %+.1f mV, settled in %.2f ns of a %.2f ns phase (%.2f ns stretched)" \
            $cycle [expr {1e3 * $step}] [expr {1e9 * $settled}] [expr {1e9 * $real}] [expr {1e9 * $stretched}]]
        set worst [expr {max($worst, $settled)}]
    }
    puts [format "settle_ns = %.3f" [expr {1e9 * $worst}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    int2settle::main
}
