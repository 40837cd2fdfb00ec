# Settling time of a sampled waveform.

namespace eval settle {}

# Time from start until the signal enters, for good, a band of tol (a fraction of the step) around its value
# at end. The step is the change from start to end.
proc settle::time {times values start end tol} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs equal lists of two or more samples"
    }
    if {$end <= $start || $start < [lindex $times 0] || $end > [lindex $times end]} {
        error "window $start to $end lies outside the waveform"
    }
    set first {}
    set final {}
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$first eq ""} {
            set first $v
        }
        if {$t > $end} {
            break
        }
        set final $v
        lappend window $t $v
    }
    set step [expr {abs($final - $first)}]
    if {$step == 0} {
        error "no step between $start and $end"
    }
    set band [expr {$tol * $step}]
    set entered $start
    set inside 1
    foreach {t v} $window {
        if {abs($v - $final) > $band} {
            set inside 0
        } elseif {!$inside} {
            set entered $t
            set inside 1
        }
    }
    return [expr {$entered - $start}]
}

# First time after 'after' at which the signal crosses level going up (rise) or down (fall).
proc settle::crossing {times values level direction after} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set previous {}
    foreach t $times v $values {
        if {$t >= $after && $previous ne ""} {
            lassign $previous t0 v0
            if {$sign * ($v0 - $level) < 0 && $sign * ($v - $level) >= 0} {
                return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    error "no $direction through $level after $after"
}
