namespace eval startup {}

# SETTLING TIME
# samples are {time value}. Returns the time after t_ramp at which the value last entered
# the band of tolerance (a fraction) around its final value, 0 if it never left it.
proc startup::settle_time {samples t_ramp tolerance} {
    if {[llength $samples] < 2} {
        error "startup: fewer than two samples"
    }
    set final [lindex $samples end 1]
    if {$final == 0} {
        error "startup: final value is zero, no band to settle into"
    }
    set band [expr {abs($final) * $tolerance}]
    set last_out $t_ramp
    foreach sample $samples {
        lassign $sample time value
        if {$time >= $t_ramp && abs($value - $final) > $band} {
            set last_out $time
        }
    }
    return [expr {$last_out - $t_ramp}]
}

# LIVE STATE
# A cell whose final current is under half its design value has stayed in its zero-current
# state. Returns {dead deviation_pct}.
proc startup::live_check {final design} {
    if {$design <= 0} {
        error "startup: design current $design is not positive"
    }
    set dead [expr {$final < 0.5 * $design}]
    return [list $dead [expr {100.0 * abs($final - $design) / $design}]]
}

# BOTH CELLS
# cells is a list of {samples design}, one per cell. A dead cell counts as dead_time.
# Returns {startup deviation_pct dead_cells}, the worst of the cells, with dead_cells
# numbered from 1.
proc startup::summary {cells t_ramp dead_time} {
    if {[llength $cells] == 0} {
        error "startup: no cells"
    }
    set startup 0.0
    set deviation 0.0
    set dead_cells {}
    set number 0
    foreach cell $cells {
        incr number
        lassign $cell samples design
        lassign [startup::live_check [lindex $samples end 1] $design] dead cell_deviation
        set deviation [expr {max($deviation, $cell_deviation)}]
        if {$dead} {
            lappend dead_cells $number
            set cell_startup $dead_time
        } else {
            set cell_startup [startup::settle_time $samples $t_ramp 0.1]
        }
        set startup [expr {max($startup, $cell_startup)}]
    }
    return [list $startup $deviation $dead_cells]
}
