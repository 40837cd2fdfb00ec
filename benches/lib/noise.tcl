# In-band noise of the sampled integrators, from .noise spectra and kT/C.

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Integral of a density (V^2/Hz) over [low, high] by trapezoids on the given points.
proc noise::integrate {freqs density low high} {
    if {[llength $freqs] != [llength $density] || [llength $freqs] < 2} {
        error "noise needs equal lists of two or more points"
    }
    if {$low < [lindex $freqs 0] || $high > [lindex $freqs end] || $high <= $low} {
        error "band $low to $high Hz lies outside the spectrum [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set sum 0.0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] d0 [lrange $density 0 end-1] d1 [lrange $density 1 end] {
        if {$f1 <= $f0} {
            error "frequencies must rise: $f0 then $f1"
        }
        if {$d0 < 0 || $d1 < 0} {
            error "a noise density cannot be negative"
        }
        set a [expr {max($f0, $low)}]
        set b [expr {min($f1, $high)}]
        if {$b <= $a} {
            continue
        }
        # linear density across the interval
        set da [expr {$d0 + ($d1 - $d0) * ($a - $f0) / ($f1 - $f0)}]
        set db [expr {$d0 + ($d1 - $d0) * ($b - $f0) / ($f1 - $f0)}]
        set sum [expr {$sum + 0.5 * ($da + $db) * ($b - $a)}]
    }
    return $sum
}

# Noise at a node that is sampled once a cycle: what lies in band stays there, what lies above folds
# evenly over the Nyquist band, so 1/osr of it lands in band. Returns V^2.
proc noise::sampled_inband {freqs density band osr} {
    set inside [integrate $freqs $density [lindex $freqs 0] $band]
    set above [integrate $freqs $density $band [lindex $freqs end]]
    return [expr {$inside + $above / $osr}]
}

# kT/C of a differential SC branch, sampled and transferred once a cycle on each side: 4kT/(C osr), V^2.
proc noise::ktc {kelvin cap osr} {
    variable boltzmann
    if {$cap <= 0 || $kelvin <= 0 || $osr <= 0} {
        error "kT/C needs a positive temperature, capacitance and oversampling ratio"
    }
    return [expr {4.0 * $boltzmann * $kelvin / ($cap * $osr)}]
}

# Power factor that refers noise at int2's input to the modulator input: divided by g1 and shaped by
# |1 - z^-1|^2 = 4 sin^2(pi f/fs), averaged over the band.
proc noise::second_stage_factor {g1 osr} {
    set steps 1000
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set x [expr {acos(-1) * ($k + 0.5) / ($steps * 2.0 * $osr)}]
        set sum [expr {$sum + 4.0 * sin($x) ** 2}]
    }
    return [expr {$sum / $steps / ($g1 ** 2)}]
}
