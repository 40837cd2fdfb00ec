namespace eval matching {}

# CHARGE
# Trapezoidal integral of a sampled current over the whole record.
proc matching::charge {times currents} {
    if {[llength $times] < 2 || [llength $times] != [llength $currents]} {
        error "matching: [llength $times] times and [llength $currents] currents, need two or more of each"
    }
    set sum 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set step [expr {[lindex $times $k] - [lindex $times $k-1]}]
        if {$step < 0} {
            error "matching: time runs backwards at sample $k"
        }
        set sum [expr {$sum + 0.5 * $step * ([lindex $currents $k] + [lindex $currents $k-1])}]
    }
    return $sum
}

# SPREAD
# Sample standard deviation over the mean, in percent.
proc matching::spread_pct {values} {
    set count [llength $values]
    if {$count < 2} {
        error "matching: $count values, a spread needs two or more"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    if {$mean == 0} {
        error "matching: the mean is zero"
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {100.0 * sqrt($squares / ($count - 1)) / abs($mean)}]
}

# UNIT AREA
# Area in um^2 of the first capacitor of a subcircuit in a SPICE netlist, from its w and l.
proc matching::unit_area {path cell device} {
    if {![file exists $path]} {
        error "matching: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            break
        } elseif {$inside && [lindex $words 0] eq [string tolower $device]} {
            if {![regexp {\sw=([0-9.e+-]+)u\s} "$line " -> width] ||
                ![regexp {\sl=([0-9.e+-]+)u\s} "$line " -> length] ||
                ![string is double -strict $width] || ![string is double -strict $length]} {
                error "matching: no w and l in microns on '$line'"
            }
            return [expr {$width * $length}]
        }
    }
    error "matching: no $device in subcircuit $cell of $path"
}

# UNITS
# table is a wave::read dict with columns i1..iN (top-plate currents) and bp1..bpN (bottom plates).
# Returns a dict of charges (C), steps (V), capacitances (F), mean charge, mean capacitance and
# spread in percent.
proc matching::units {table count} {
    set times [wave::column $table time]
    set charges {}
    set steps {}
    set capacitances {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        set currents [wave::column $table i$unit]
        set plate [wave::column $table bp$unit]
        set step [expr {[lindex $plate end] - [lindex $plate 0]}]
        if {abs($step) < 0.05} {
            error "matching: unit $unit plate moved [format %.1f [expr {1e3 * $step}]] mV, so it never switched"
        }

        # A current still flowing at the end means the charge was cut short.
        set peak [::tcl::mathfunc::max {*}[lmap value $currents {expr {abs($value)}}]]
        if {abs([lindex $currents end]) > 1e-4 * $peak} {
            error "matching: unit $unit still carries [lindex $currents end] A at the end of the record"
        }

        set charge [matching::charge $times $currents]
        set capacitance [expr {$charge / $step}]
        if {$capacitance <= 0} {
            error "matching: unit $unit took $charge C on a step of $step V"
        }
        lappend charges $charge
        lappend steps $step
        lappend capacitances $capacitance
    }
    return [dict create charges $charges steps $steps capacitances $capacitances \
        charge [expr {[::tcl::mathop::+ {*}$charges] / $count}] \
        capacitance [expr {[::tcl::mathop::+ {*}$capacitances] / $count}] \
        spread_pct [matching::spread_pct $charges]]
}

# KIT FIGURE
# The kit draws each cmim with a relative sigma of 1% over the square root of its area in um^2.
proc matching::kit_spread_pct {area} {
    if {$area <= 0} {
        error "matching: area $area um^2 is not positive"
    }
    return [expr {1.0 / sqrt($area)}]
}
