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

# SAMPLING CAPACITORS FROM THE NETLIST
# Every cap_cmim under cell whose top plate (its first node) lands on one of the named nodes of that cell,
# through any depth of subcircuits defined in the same text. The cell may be a schematic level or a flat
# extraction. Returns a dict from node to its list of {w l m}, lengths in metres.
proc noise::cmim_on {text cell nodes} {
    set subckts [dict create]
    set current ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current lines {}
            }
            .ends {
                set current ""
            }
            default {
                if {$current ne "" && [string index [lindex $words 0] 0] eq "x"} {
                    dict with subckts $current {
                        lappend lines [lrange $words 1 end]
                    }
                }
            }
        }
    }
    if {![dict exists $subckts $cell]} {
        error "noise: no subcircuit $cell in the netlist"
    }
    set found [dict create]
    foreach node $nodes {
        dict set found $node {}
    }
    noise::walk $subckts $cell [dict create] $nodes found 0
    return $found
}

proc noise::walk {subckts cell map wanted foundName depth} {
    upvar $foundName found
    if {$depth > 20} {
        error "noise: subcircuits nest deeper than 20 under $cell"
    }
    foreach words [dict get $subckts $cell lines] {
        set pins {}
        set params [dict create]
        foreach word $words {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params $key $value
            } elseif {[dict size $params] == 0} {
                lappend pins $word
            }
        }
        set model [lindex $pins end]
        set pins [lrange $pins 0 end-1]
        # Nodes of this level, named as at the top cell where they are its ports
        set outer {}
        foreach pin $pins {
            if {$depth == 0} {
                lappend outer $pin
            } elseif {[dict exists $map $pin]} {
                lappend outer [dict get $map $pin]
            } else {
                lappend outer "$cell$depth:$pin"
            }
        }
        if {$model eq "cap_cmim"} {
            set top [lindex $outer 0]
            if {[lsearch -exact $wanted $top] >= 0} {
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        error "noise: a cap_cmim on $top has no $key"
                    }
                }
                set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
                dict lappend found $top [list [noise::length [dict get $params w]] [noise::length [dict get $params l]] $m]
            }
        } elseif {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] node $outer {
                dict set inner $port $node
            }
            noise::walk $subckts $model $inner $wanted found [expr {$depth + 1}]
        }
    }
}

# A SPICE length such as 9.07u, in metres.
proc noise::length {word} {
    if {![regexp {^([0-9.eE+-]+)(u|n|m)?$} $word -> number unit]} {
        error "noise: '$word' is not a length"
    }
    return [expr {$number * [dict get {u 1e-6 n 1e-9 m 1e-3 {} 1.0} $unit]}]
}

# Capacitance on each of the nodes topp and topn: the number of units found there, each of the reference
# unit's capacitance. A unit of another size is refused, since the reference holds for its size alone.
proc noise::unit_sum {units reference side} {
    set sums {}
    foreach node {topp topn} {
        if {![dict exists $units $node] || [llength [dict get $units $node]] == 0} {
            error "noise: no unit capacitor on $node"
        }
        set count 0
        foreach unit [dict get $units $node] {
            lassign $unit w l m
            if {abs($w - $side) > 1e-3 * $side || abs($l - $side) > 1e-3 * $side} {
                error "noise: a unit on $node is $w by $l m, not the reference $side m"
            }
            incr count $m
        }
        lappend sums [expr {$count * $reference}]
    }
    return $sums
}

# Units on one node, each instance counted m times.
proc noise::unit_count {units node} {
    set count 0
    foreach unit [dict get $units $node] {
        incr count [lindex $unit 2]
    }
    return $count
}
