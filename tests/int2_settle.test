package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches int2_settle.tcl]
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# A run in the form of the int2_settle deck's, sampled every 0.1 ns from 2400 to 3030 ns: p2 rises at
# 2462.8 ns and every period after it, through 0.6 V exactly on a sample, and in each of the four
# phases from there y moves by its step with its time constant, from +125 mV on. Options: period,
# phase (p2 high), taus and steps (one a cycle), invert (p2 upside down), kick (added to y in the
# last 0.5 ns before p2 falls).
proc run_wave {args} {
    set options [dict merge {period 150e-9 phase 97.5e-9 taus {5e-9 5e-9 5e-9 5e-9}
        steps {-0.25 0.25 -0.25 0.25} invert 0 kick 0} $args]
    dict with options {}
    set first 2462.8e-9
    set starts {}
    set y0 0.125
    set levels {}
    foreach step $steps tau $taus {
        lappend starts $y0
        set y0 [expr {$y0 + $step * (1 - exp(-$phase / $tau))}]
    }
    set rows [list "time y p2" [format "%.10e %.10e %.10e" 0.0 0.125 [expr {$invert ? 1.2 : 0.0}]]]
    for {set k 24000} {$k <= 30300} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set cycle [expr {int(floor(($t - $first + 0.5 * ($period - $phase)) / $period))}]
        set rise [expr {$first + $cycle * $period}]
        set fall [expr {$rise + $phase}]
        set p2 [expr {min(1.2, max(0.0, 0.6 + 6e9 * min($t - $rise, $fall - $t)))}]
        if {$cycle < 0} {
            set y 0.125
        } elseif {$cycle > 3} {
            set y $y0
        } else {
            set since [expr {min(max($t - $rise, 0.0), $phase)}]
            set y [expr {[lindex $starts $cycle] + [lindex $steps $cycle] * (1 - exp(-$since / [lindex $taus $cycle]))}]
            if {$t > $fall - 0.5e-9 && $t <= $fall} {
                set y [expr {$y + $kick}]
            }
        }
        if {$invert} {
            set p2 [expr {1.2 - $p2}]
        }
        lappend rows [format "%.10e %.10e %.10e" $t $y $p2]
    }
    return [join $rows \n]
}

# Runs the post script in a folder of its own on the given wave.txt text (none when it is {}) and
# returns what it prints, as an error where it fails.
proc post {name text {vdd 1.2}} {
    set folder [file join [temporaryDirectory] int2_settle_$name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne ""} {
        set handle [open [file join $folder wave.txt] w]
        puts $handle $text
        close $handle
    }
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh [file join $::root benches int2_settle.tcl] 2>@1} output]
    file delete -force $folder
    return -code [expr {$status ? "error" : "ok"}] $output
}

proc figure {output} {
    if {![regexp -line {^settle_ns = (\S+)$} $output -> value]} {
        error "no settle_ns in:\n$output"
    }
    return $value
}

test known-1 {time constant 5 ns enters 0.5% at 5 ns ln 200, on the next sample} -body {
    figure [post known1 [run_wave]]
} -result 26.500

test known-2 {half the time constant gives half the time} -body {
    figure [post known2 [run_wave taus {2.5e-9 2.5e-9 2.5e-9 2.5e-9}]]
} -result 13.300

test known-3 {each cycle prints its step and the real and stretched phases} -body {
    set lines [lrange [split [post known3 [run_wave]] \n] 0 1]
} -result {{cycle 16: step -250.0 mV, settled in 26.50 ns of a 47.50 ns phase (97.50 ns stretched)} {cycle 17: step +250.0 mV, settled in 26.50 ns of a 47.50 ns phase (97.50 ns stretched)}}

test worst-1 {the slow cycle sets the figure, first or last} -body {
    list [figure [post worst1 [run_wave taus {6e-9 5e-9 5e-9 5e-9}]]] \
        [figure [post worst2 [run_wave taus {5e-9 5e-9 5e-9 6e-9}]]]
} -result {31.800 31.800}

test deadline-1 {a tail that the real phase cuts off fails, though its value there would pass} -body {
    set text [run_wave taus {9e-9 9e-9 9e-9 9e-9}]
    set path [file join [temporaryDirectory] cut.txt]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set table [wave::read $path]
    file delete $path
    set times [wave::column $table time]
    set cut [settle::time $times [wave::column $table y] 2462.8e-9 2510.3e-9 0.005]
    list [expr {$cut < 44e-9}] [catch {post deadline1 $text} message] [string match {*has not settled when phase 2 ends*} $message]
} -result {1 1 1}

test deadline-2 {a phase that is not stretched fails} -body {
    post deadline2 [run_wave period 100e-9 phase 47.5e-9]
} -returnCodes error -match glob -result {*is not stretched*}

test guard-1 {charge at p2's falling edge does not move the final value} -body {
    figure [post guard1 [run_wave kick 0.02]]
} -result 26.500

test edge-1 {p2 upside down reads phase 1 and fails} -body {
    post edge1 [run_wave invert 1]
} -returnCodes error -match glob -result {*smaller than the loop's largest*}

test sign-1 {y upside down fails: cycle 16 must fall} -body {
    post sign1 [run_wave steps {0.25 -0.25 0.25 -0.25}]
} -returnCodes error -match glob -result {*cycle 16 must fall*}

test sign-2 {two steps the same way fail} -body {
    post sign2 [run_wave steps {-0.25 0.25 0.25 -0.25}]
} -returnCodes error -match glob -result {*cycle 18 must fall*}

test step-1 {half the step fails} -body {
    post step1 [run_wave steps {-0.125 0.125 -0.125 0.125}]
} -returnCodes error -match glob -result {*smaller than the loop's largest, 234 mV*}

test input-1 {no waveform fails} -body {
    post input1 {}
} -returnCodes error -match glob -result {*no waveform file*}

test input-2 {a garbled sample fails} -body {
    set lines [split [run_wave] \n]
    lset lines 3000 "2.6998e-06 garbled 0.0"
    post input2 [join $lines \n]
} -returnCodes error -match glob -result {*is not a number*}

test input-3 {a waveform without y fails} -body {
    post input3 [regsub {^time y p2} [run_wave] {time x1 p2}]
} -returnCodes error -match glob -result {*no column y*}

test input-4 {a waveform cut off after two cycles fails} -body {
    post input4 [join [lrange [split [run_wave] \n] 0 4000] \n]
} -returnCodes error -match glob -result {*no fall through 0.6*}

test input-5 {outside signoff it refuses to run} -body {
    exec env -u SIGNOFF_DIR SIGNOFF_VDD=1.2 tclsh [file join $root benches int2_settle.tcl] 2>@1
} -returnCodes error -match glob -result {*run it through signoff*}

cleanupTests
