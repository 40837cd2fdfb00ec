# Sampled waveforms as written by ngspice's wrdata.

namespace eval wave {}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames into a dict of name -> list.
proc wave::read {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "waveform file $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Value of a sampled column at time t, by linear interpolation.
proc wave::at {times values t} {
    set n [llength $times]
    if {$n == 0 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
