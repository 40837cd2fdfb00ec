namespace eval ota {}

# READ A WRDATA FILE
# wrdata writes a scale column before every vector, so vector k sits in column 2k+1.
proc ota::read_wrdata {path nvectors} {
    if {![file exists $path]} {
        error "ota: no data file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $nvectors} {
            error "ota: $path line $number has [llength $fields] fields, expected [expr {2 * $nvectors}]"
        }
        set row [list [lindex $fields 0]]
        for {set k 0} {$k < $nvectors} {incr k} {
            lappend row [lindex $fields [expr {2 * $k + 1}]]
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "ota: $path line $number holds '$value', not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "ota: $path holds no data"
    }
    return $rows
}

# LEVELS OF A DC SWEEP
# rows are {sweep out sum}. Each point is a level of its own, ordered by the summing-node difference;
# returns {sum out sum} per point, the form that gain_swing takes.
proc ota::sweep_levels {rows} {
    if {[llength $rows] < 3} {
        error "ota: a sweep of [llength $rows] points"
    }
    set levels {}
    foreach row $rows {
        lassign $row sweep out sum
        lappend levels [list $sum $out $sum]
    }
    return [lsort -real -index 0 $levels]
}

# GAIN AND SWING FROM THE LEVEL MEANS
# means are {level out sum} ascending. The gain at zero output is the slope across the
# two levels next to the one nearest zero. The swing is the largest |out| reached on
# both sides while every incremental gain on the way stays within 6 dB of it.
proc ota::gain_swing {means} {
    set count [llength $means]
    set zero 0
    for {set k 1} {$k < $count} {incr k} {
        if {abs([lindex $means $k 1]) < abs([lindex $means $zero 1])} {
            set zero $k
        }
    }
    if {$zero == 0 || $zero == $count - 1} {
        error "ota: zero output lies at the end of the staircase"
    }
    set gain0 [ota::slope [lindex $means [expr {$zero - 1}]] [lindex $means [expr {$zero + 1}]]]
    if {$gain0 <= 0} {
        error "ota: gain at zero output is $gain0, not positive"
    }

    set upper 0.0
    for {set k $zero} {$k < $count - 1} {incr k} {
        set gain [ota::slope [lindex $means $k] [lindex $means [expr {$k + 1}]]]
        if {$gain < 0.5 * $gain0 || $gain > 2.0 * $gain0} {
            break
        }
        set upper [expr {abs([lindex $means [expr {$k + 1}] 1])}]
    }
    set lower 0.0
    for {set k $zero} {$k > 0} {incr k -1} {
        set gain [ota::slope [lindex $means [expr {$k - 1}]] [lindex $means $k]]
        if {$gain < 0.5 * $gain0 || $gain > 2.0 * $gain0} {
            break
        }
        set lower [expr {abs([lindex $means [expr {$k - 1}] 1])}]
    }
    set swing [expr {min($upper, $lower)}]
    return [list [expr {20.0 * log10($gain0)}] [expr {1000.0 * $swing}]]
}

proc ota::slope {a b} {
    set d_out [expr {[lindex $b 1] - [lindex $a 1]}]
    set d_sum [expr {[lindex $b 2] - [lindex $a 2]}]
    if {$d_sum == 0} {
        return [expr {$d_out > 0 ? Inf : -Inf}]
    }
    return [expr {$d_out / $d_sum}]
}

# ANCHOR ERROR
# pairs are {transient op}; returns the largest |op - transient| in mV. With count given, a
# record of any other length is refused, so a node dropped from the deck cannot pass unseen.
proc ota::anchor_error {pairs {count {}}} {
    if {[llength $pairs] == 0} {
        error "ota: no anchored nodes"
    }
    if {$count ne {} && [llength $pairs] != $count} {
        error "ota: [llength $pairs] anchored nodes, expected $count"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "ota: anchor entry '$pair' is not a transient and op pair"
        }
        lassign $pair transient op
        set worst [expr {max($worst, abs($op - $transient))}]
    }
    return [expr {1000.0 * $worst}]
}
