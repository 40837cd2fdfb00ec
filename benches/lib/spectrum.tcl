# Power spectra of output records: SNDR, spurs and coherent test tones.

package require math::fourier

namespace eval spectrum {
    variable terms {0.35875 0.48829 0.14128 0.01168} ;# 4-term Blackman-Harris
    variable lobe 4                                   ;# main-lobe half width in bins
    variable dc_bins 4                                ;# bins 0..4 hold DC and its leakage
}

proc spectrum::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {double($value)}}] && abs($value) < Inf}
}

proc spectrum::power_of_two {count} {
    expr {$count > 0 && ($count & ($count - 1)) == 0}
}

# One sample a line. Blank lines and lines whose first visible character is # are skipped.
proc spectrum::read_record {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "record $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set record {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![finite $line]} {
            error "record $path line $number is not a number: $line"
        }
        lappend record $line
    }

    if {[llength $record] == 0} {
        error "record $path holds no samples"
    }
    if {![power_of_two [llength $record]]} {
        error "record $path holds [llength $record] samples, not a power of two"
    }
    return $record
}

# One-sided power of bins 0..N/2 after removing the mean and applying the window. Each bin holds the
# mean square it carries, so a sine of amplitude A sums to A^2/2 over its lobe whatever the window.
proc spectrum::power {record} {
    variable terms
    set count [llength $record]
    if {$count < 16 || ![power_of_two $count]} {
        error "a spectrum needs a power of two of at least 16 samples, not $count"
    }
    foreach value $record {
        if {![finite $value]} {
            error "record holds a sample that is not a number: $value"
        }
    }

    # WINDOW
    lassign $terms a0 a1 a2 a3
    set mean [expr {[tcl::mathop::+ {*}$record] / double($count)}]
    set step [expr {8.0 * atan(1.0) / $count}]
    set windowed {}
    set squares 0.0
    set n 0
    foreach value $record {
        set phase [expr {$step * $n}]
        set weight [expr {$a0 - $a1 * cos($phase) + $a2 * cos(2 * $phase) - $a3 * cos(3 * $phase)}]
        lappend windowed [expr {($value - $mean) * $weight}]
        set squares [expr {$squares + $weight * $weight}]
        incr n
    }

    # TRANSFORM
    set transform [math::fourier::dft $windowed]
    set scale [expr {2.0 / ($count * $squares)}]
    set half [expr {$count / 2}]
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        lassign [lindex $transform $k] re im
        set bin [expr {($re * $re + $im * $im) * $scale}]
        # DC and Nyquist have no mirror image
        if {$k == 0 || $k == $half} {
            set bin [expr {$bin / 2}]
        }
        lappend power $bin
    }
    return $power
}

# The tone's lobe must clear the DC bins and the tone must lie in band.
proc spectrum::check_band {power tone band} {
    variable lobe
    variable dc_bins
    if {![string is integer -strict $tone] || ![string is integer -strict $band]} {
        error "tone and band must be bin numbers, not $tone and $band"
    }
    set last [expr {[llength $power] - 1}]
    if {$band <= $dc_bins || $band > $last} {
        error "band edge bin $band lies outside bins [expr {$dc_bins + 1}] to $last"
    }
    set lowest [expr {$dc_bins + $lobe + 1}]
    if {$tone < $lowest || $tone > $band} {
        error "tone bin $tone lies outside the band, bins $lowest to $band"
    }
}

proc spectrum::lobe_sum {power centre tone} {
    variable lobe
    variable dc_bins
    set last [expr {[llength $power] - 1}]
    set sum 0.0
    for {set k [expr {max($centre - $lobe, $dc_bins + 1)}]} {$k <= min($centre + $lobe, $last)} {incr k} {
        if {$tone eq "" || abs($k - $tone) > $lobe} {
            set sum [expr {$sum + [lindex $power $k]}]
        }
    }
    return $sum
}

# SNDR in dB: the tone's lobe against every other bin from 5 to band.
proc spectrum::sndr {power tone band} {
    variable lobe
    variable dc_bins
    check_band $power $tone $band

    set signal [lobe_sum $power $tone {}]
    set noise 0.0
    for {set k [expr {$dc_bins + 1}]} {$k <= $band} {incr k} {
        if {abs($k - $tone) > $lobe} {
            set noise [expr {$noise + [lindex $power $k]}]
        }
    }

    if {![finite $signal] || $signal <= 0} {
        error "signal power is $signal"
    }
    if {![finite $noise] || $noise <= 0} {
        error "noise power is $noise"
    }
    return [expr {10 * log10($signal / $noise)}]
}

# Largest in-band component outside the tone's lobe and DC, as {power bin}. Each local peak is summed
# over its own lobe, so that a spur spread by the window counts whole.
proc spectrum::largest_spur {power tone band} {
    variable lobe
    variable dc_bins
    check_band $power $tone $band

    set last [expr {[llength $power] - 1}]
    set largest -1.0
    set where {}
    for {set k [expr {$dc_bins + 1}]} {$k <= $band} {incr k} {
        if {abs($k - $tone) <= $lobe} {
            continue
        }
        set value [lindex $power $k]
        if {$value < [lindex $power [expr {$k - 1}]]} {
            continue
        }
        if {$k < $last && $value < [lindex $power [expr {$k + 1}]]} {
            continue
        }
        set sum [lobe_sum $power $k $tone]
        if {$sum > $largest} {
            set largest $sum
            set where $k
        }
    }

    if {$where eq ""} {
        error "no spur between bin [expr {$dc_bins + 1}] and bin $band"
    }
    return [list $largest $where]
}

# Mean square in dB relative to a full-scale sine.
proc spectrum::dbfs {power full_scale} {
    if {![finite $power] || $power <= 0} {
        error "power must be positive, not $power"
    }
    if {![finite $full_scale] || $full_scale <= 0} {
        error "full-scale amplitude must be positive, not $full_scale"
    }
    return [expr {10 * log10($power / ($full_scale * $full_scale / 2.0))}]
}

# Bin nearest f_wanted that shares no factor with N (an odd bin when N is a power of two), and its
# frequency, as {bin frequency}. Ties go to the lower bin.
proc spectrum::coherent_bin {count rate wanted} {
    if {![string is integer -strict $count] || $count < 4} {
        error "record length must be an integer of at least 4, not $count"
    }
    if {![finite $rate] || ![finite $wanted] || $wanted <= 0 || $wanted >= $rate / 2.0} {
        error "frequency $wanted lies outside 0 to half of $rate"
    }

    set target [expr {$wanted * $count / double($rate)}]
    set half [expr {$count / 2}]
    set low [expr {int(floor($target))}]
    set high [expr {$low + 1}]
    while {$low >= 1 || $high < $half} {
        if {$high >= $half || ($low >= 1 && $target - $low <= $high - $target)} {
            set bin $low
            incr low -1
        } else {
            set bin $high
            incr high
        }
        if {[gcd $bin $count] == 1} {
            return [list $bin [expr {$bin * double($rate) / $count}]]
        }
    }
    error "no bin below [expr {$count / 2}] is coprime with $count"
}

proc spectrum::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}
