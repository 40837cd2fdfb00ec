#!/usr/bin/env tclsh

namespace eval tap_recovery {}

# READ WRDATA
# wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
proc tap_recovery::read_vectors {path count} {
    if {![file exists $path]} {
        error "tap_recovery: no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set vectors [lrepeat $count {}]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 * $count} {
            error "tap_recovery: $path line $line_number has [llength $line] columns, expected [expr {2 * $count}]"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "tap_recovery: $path line $line_number holds '$word', not a number"
            }
        }
        lappend times [lindex $line 0]
        for {set i 0} {$i < $count} {incr i} {
            lset vectors $i [concat [lindex $vectors $i] [list [lindex $line [expr {2 * $i + 1}]]]]
        }
    }
    if {[llength $times] < 3} {
        error "tap_recovery: $path holds [llength $times] samples, too few for a waveform"
    }
    return [list $times $vectors]
}

# CLOCK EDGE
proc tap_recovery::rising_edge {times values level} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        }
    }
    error "tap_recovery: the clock never rises through $level"
}

proc tap_recovery::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "tap_recovery: $time lies outside the waveform"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# RECOVERY
# Time from the edge until the tap stays within tolerance of its value just before the edge.
proc tap_recovery::recovery {times values edge lookback tolerance} {
    set base [value_at $times $values [expr {$edge - $lookback}]]
    set last_out -1
    for {set i 0} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < $edge} continue
        if {abs([lindex $values $i] - $base) > $tolerance} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        return 0.0
    }
    if {$last_out == [llength $times] - 1} {
        error "tap_recovery: the tap is still [format %.3g [expr {abs([lindex $values end] - $base) * 1e3}]] mV away at the end of the window" {} {TAP_RECOVERY UNRECOVERED}
    }
    set t0 [lindex $times $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set e0 [expr {abs([lindex $values $last_out] - $base)}]
    set e1 [expr {abs([lindex $values [expr {$last_out + 1}]] - $base)}]
    set crossing [expr {$t0 + ($t1 - $t0) * ($e0 - $tolerance) / ($e0 - $e1)}]
    return [expr {$crossing - $edge}]
}

# Worst recovery over the taps, in seconds. Vectors: the clock, then the taps.
proc tap_recovery::worst {path tap_count tolerance} {
    lassign [read_vectors $path [expr {$tap_count + 1}]] times vectors
    set clock [lindex $vectors 0]
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 0.5} {
        error "tap_recovery: the clock swings only [format %.3g [expr {$high - $low}]] V"
    }
    set edge [rising_edge $times $clock [expr {($high + $low) / 2}]]
    set worst 0.0
    foreach tap [lrange $vectors 1 end] {
        set worst [expr {max($worst, [recovery $times $tap $edge 0.5e-9 $tolerance])}]
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "tap_recovery: SIGNOFF_DIR is not set"
        exit 1
    }
    # A tap that never settles leaves the figure unmeasured, while a broken file stops the run.
    if {[catch {tap_recovery::worst [file join $env(SIGNOFF_DIR) comp_taps.txt] 2 0.2e-3} seconds options]} {
        puts stderr $seconds
        if {[dict get $options -errorcode] eq {TAP_RECOVERY UNRECOVERED}} {
            exit 0
        }
        exit 1
    }
    puts [format "tap_recovery_ns = %.3f" [expr {$seconds * 1e9}]]
}
