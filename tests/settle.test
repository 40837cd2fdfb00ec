package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib settle.tcl]

# An exponential step of time constant tau sampled every 0.1 ns: it enters 0.2% at tau ln 500.
proc exponential {tau height} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend values [expr {$height * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

test settle-1 {exponential with tau 5 ns settles in about 31 ns} -body {
    lassign [exponential 5e-9 0.25] times values
    format %.1f [expr {1e9 * [settle::time $times $values 0 100e-9 0.002]}]
} -result 31.1

test settle-2 {twice the time constant gives twice the time} -body {
    lassign [exponential 2.5e-9 0.25] times values
    format %.1f [expr {1e9 * [settle::time $times $values 0 100e-9 0.002]}]
} -result 15.6

test settle-3 {a falling step settles as the rising one} -body {
    lassign [exponential 5e-9 -0.25] times values
    format %.1f [expr {1e9 * [settle::time $times $values 0 100e-9 0.002]}]
} -result 31.1

test settle-4 {time counts from the window start, the step from the value there} -body {
    lassign [exponential 5e-9 0.25] times values
    format %.1f [expr {1e9 * [settle::time $times $values 10e-9 100e-9 0.002]}]
} -result 31.1

test settle-5 {a late ring sets the time} -body {
    lassign [exponential 1e-9 0.25] times values
    lset values 500 0.26
    format %.1f [expr {1e9 * [settle::time $times $values 0 100e-9 0.002]}]
} -result 50.1

test settle-6 {window outside the waveform fails} -body {
    lassign [exponential 5e-9 0.25] times values
    settle::time $times $values 0 200e-9 0.002
} -returnCodes error -match glob -result {window*outside the waveform}

test settle-7 {unequal lists fail} -body {
    settle::time {0 1 2} {0 1} 0 2 0.002
} -returnCodes error -match glob -result {settling needs equal lists*}

test settle-8 {no step fails} -body {
    settle::time {0 1 2} {1 1 1} 0 2 0.002
} -returnCodes error -match glob -result {no step*}

# A 1.2 V clock of period 10 ns, high from 2 to 7 ns, sampled every 0.5 ns.
proc clock {} {
    set times {}
    set values {}
    for {set k 0} {$k <= 40} {incr k} {
        set t [expr {$k * 0.5e-9}]
        set phase [expr {fmod($t, 10e-9)}]
        lappend times $t
        lappend values [expr {$phase >= 2e-9 && $phase < 7e-9 ? 1.2 : 0.0}]
    }
    return [list $times $values]
}

test crossing-1 {rising edge is found, interpolated half way} -body {
    lassign [clock] times values
    format %.2f [expr {1e9 * [settle::crossing $times $values 0.6 rise 0]}]
} -result 1.75

test crossing-2 {falling edge is not taken for a rising one} -body {
    lassign [clock] times values
    list [format %.2f [expr {1e9 * [settle::crossing $times $values 0.6 fall 0]}]] \
        [format %.2f [expr {1e9 * [settle::crossing $times $values 0.6 rise 3e-9]}]]
} -result {6.75 11.75}

test crossing-3 {no edge after the end fails} -body {
    lassign [clock] times values
    settle::crossing $times $values 0.6 rise 19e-9
} -returnCodes error -match glob -result {no rise through 0.6*}

test crossing-4 {a wrong direction fails} -body {
    settle::crossing {0 1} {0 1} 0.5 up 0
} -returnCodes error -match glob -result {direction must be*}

cleanupTests
