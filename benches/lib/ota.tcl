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

# AVERAGE EACH STAIRCASE LEVEL
# rows are {time level out sum}. Each run of constant level is averaged over its last
# window seconds (a whole number of clock periods, to cancel the switching ripple).
# Runs shorter than the window are edges and are skipped. Returns {level out sum} per
# distinct level, ascending.
proc ota::level_means {rows window} {
    set runs {}
    set current {}
    set tolerance 1e-9
    foreach row $rows {
        lassign $row time level
        if {[llength $current] > 0 && abs($level - [lindex $current 0 1]) > $tolerance} {
            lappend runs $current
            set current {}
        }
        lappend current $row
    }
    lappend runs $current

    array set out_sum {}
    array set sum_sum {}
    array set count {}
    foreach run $runs {
        set t_end [lindex $run end 0]
        set t_begin [expr {$t_end - $window}]
        if {[lindex $run 0 0] > $t_begin + 1e-15} {
            continue
        }
        set out_area 0.0
        set sum_area 0.0
        set previous {}
        foreach row $run {
            lassign $row time level out sum
            if {$time < $t_begin} {
                set previous $row
                continue
            }
            if {[llength $previous] > 0} {
                lassign $previous t0 l0 out0 sum0
                if {$t0 < $t_begin} {
                    set fraction [expr {($t_begin - $t0) / ($time - $t0)}]
                    set out0 [expr {$out0 + $fraction * ($out - $out0)}]
                    set sum0 [expr {$sum0 + $fraction * ($sum - $sum0)}]
                    set t0 $t_begin
                }
                set out_area [expr {$out_area + 0.5 * ($out + $out0) * ($time - $t0)}]
                set sum_area [expr {$sum_area + 0.5 * ($sum + $sum0) * ($time - $t0)}]
            }
            set previous [list $time $level $out $sum]
        }
        set key [format %.6f [expr {round([lindex $run 0 1] * 1e6) / 1e6}]]
        if {![info exists count($key)]} {
            set out_sum($key) 0.0
            set sum_sum($key) 0.0
            set count($key) 0
        }
        set out_sum($key) [expr {$out_sum($key) + $out_area / $window}]
        set sum_sum($key) [expr {$sum_sum($key) + $sum_area / $window}]
        incr count($key)
    }

    set means {}
    foreach key [lsort -real [array names count]] {
        lappend means [list $key [expr {$out_sum($key) / $count($key)}] [expr {$sum_sum($key) / $count($key)}]]
    }
    if {[llength $means] < 3} {
        error "ota: only [llength $means] staircase levels longer than $window s"
    }
    return $means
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
