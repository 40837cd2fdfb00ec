# Figures of the whole modulator from its sampled waveforms.

source [file join [file dirname [info script]] wave.tcl]

namespace eval dsm {
    variable levels 8         ;# DAC levels above the lowest code
    variable ratio 4.0        ;# Cf1/Cs1
}

# CODES

# Output code of each cycle from the four code bits, read once a cycle at start + k*period.
proc dsm::codes {table bits start period count threshold} {
    set times [wave::column $table time]
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $period}]
        set code 0
        set weight 1
        foreach bit $bits {
            if {[wave::at $times [wave::column $table $bit] $t] > $threshold} {
                incr code $weight
            }
            set weight [expr {$weight * 2}]
        }
        lappend codes $code
    }
    return $codes
}

proc dsm::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Mean code corrected by the change of the first integrator's state over the window.
# x1 moves by (Cs1/Cf1)(u - v) a cycle, so u = mean(v) + (Cf1/Cs1) dx1 / cycles, in codes of vref/4.
proc dsm::corrected_mean {codes x1_start x1_end vref} {
    variable ratio
    variable levels
    set lsb [expr {2.0 * $vref / $levels}]
    return [expr {[mean $codes] + $ratio * ($x1_end - $x1_start) / ([llength $codes] * $lsb)}]
}

proc dsm::ideal_code {vin vref} {
    variable levels
    return [expr {$levels / 2.0 * (1.0 + $vin / $vref)}]
}

# Mean-code error in % of full scale (eight codes).
proc dsm::code_error_pct {mean vin vref} {
    variable levels
    return [expr {100.0 * ($mean - [ideal_code $vin $vref]) / $levels}]
}

# Gain error in % of full scale from the outer levels: slope against the ideal slope.
proc dsm::gain_error_pct {vins means vref} {
    variable levels
    if {[llength $vins] != [llength $means] || [llength $vins] < 2} {
        error "gain needs two or more levels with one mean each"
    }
    set pairs [lsort -real -index 0 [lmap vin $vins mean $means {list $vin $mean}]]
    lassign [lindex $pairs 0] vlow mlow
    lassign [lindex $pairs end] vhigh mhigh
    if {$vhigh == $vlow} {
        error "gain needs two different levels"
    }
    set slope [expr {($mhigh - $mlow) / ($vhigh - $vlow)}]
    set ideal [expr {$levels / (2.0 * $vref)}]
    return [expr {100.0 * ($slope / $ideal - 1.0)}]
}

# The entry of largest magnitude, with its sign.
proc dsm::worst {values} {
    if {[llength $values] == 0} {
        error "worst of nothing"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# Largest magnitude of the difference of two columns from time start on.
proc dsm::peak_difference {table plus minus start} {
    set peak 0.0
    foreach t [wave::column $table time] p [wave::column $table $plus] m [wave::column $table $minus] {
        if {$t >= $start && abs($p - $m) > $peak} {
            set peak [expr {abs($p - $m)}]
        }
    }
    return $peak
}

# Largest magnitude of the difference of two columns sampled once a cycle, at first + k period for k
# from 0 to count - 1: the held states that a cycle-by-cycle model gives, without the transients between.
proc dsm::sampled_peak {table plus minus first period count} {
    set times [wave::column $table time]
    set high [wave::column $table $plus]
    set low [wave::column $table $minus]
    if {$count < 1} {
        error "dsm: no cycles to sample"
    }
    set peak 0.0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $k * $period}]
        set value [expr {abs([wave::at $times $high $t] - [wave::at $times $low $t])}]
        if {$value > $peak} {
            set peak $value
        }
    }
    return $peak
}
