namespace eval loopmodel {}

# NETLIST FLATTENING
# Elements of one subcircuit with every instance of a subcircuit defined in the text expanded. Inner nodes
# are named instance_node, as Magic names them in an extraction (xu2_bp). Each element is
# {kind name nodes params}, kind cmim for cap_cmim instances and c for plain capacitors.
proc loopmodel::flatten {text cell} {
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
                if {$current ne "" && [string index [lindex $words 0] 0] in {x c}} {
                    dict with subckts $current {
                        lappend lines $words
                    }
                }
            }
        }
    }
    set cell [string tolower $cell]
    if {![dict exists $subckts $cell]} {
        error "model: no subcircuit $cell in the netlist"
    }
    set elements {}
    loopmodel::expand $subckts $cell "" [dict create] elements 0
    return $elements
}

proc loopmodel::expand {subckts cell prefix map elementsName depth} {
    upvar $elementsName elements
    if {$depth > 20} {
        error "model: subcircuits nest deeper than 20 under $cell"
    }
    set ports [dict get $subckts $cell ports]
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        set pins {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params $key $value
            } elseif {[dict size $params] == 0} {
                lappend pins $word
            }
        }
        set value ""
        if {[string index $name 0] eq "x"} {
            set model [lindex $pins end]
            set pins [lrange $pins 0 end-1]
        } else {
            set model ""
            set value [lindex $pins 2]
            set pins [lrange $pins 0 1]
        }
        set outer [lmap pin $pins {
            if {[dict exists $map $pin]} {
                dict get $map $pin
            } elseif {$pin in {0 gnd}} {
                set pin
            } else {
                string cat $prefix $pin
            }
        }]
        if {$model eq "cap_cmim"} {
            lappend elements [list cmim $prefix$name $outer $params]
        } elseif {$model eq ""} {
            if {[llength $outer] != 2 || $value eq ""} {
                error "model: capacitor $name has no value"
            }
            lappend elements [list c $prefix$name $outer [dict create c $value]]
        } elseif {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] node $outer {
                dict set inner $port $node
            }
            loopmodel::expand $subckts $model "$prefix${name}_" $inner elements [expr {$depth + 1}]
        }
    }
}

# A SPICE number such as 9.07u or 1.5e-15, in base units.
proc loopmodel::number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0}
    if {![regexp {^([0-9.]+(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} [string tolower $word] -> value unit]} {
        error "model: '$word' is not a number"
    }
    return [expr {$value * [dict get $scale $unit]}]
}

# Distinct {w l} geometries of the cmim elements in nm, for their capacitance from the kit's model.
proc loopmodel::geometries {elements} {
    set found {}
    foreach element $elements {
        lassign $element kind name nodes params
        if {$kind eq "cmim"} {
            lappend found [loopmodel::geometry $params $name]
        }
    }
    return [lsort -unique $found]
}

proc loopmodel::geometry {params name} {
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "model: cap_cmim $name has no $key"
        }
    }
    return [list [expr {round(1e9 * [loopmodel::number [dict get $params w]])}] \
        [expr {round(1e9 * [loopmodel::number [dict get $params l]])}]]
}

# STAGE CAPACITORS
# The charge that integrator feedback takes from unit k is C_k times the swing of its bottom plate, and
# every capacitor from a top plate to a bottom plate adds to it: with its own side's plate it adds, with
# the other side's plate, which moves the other way, it subtracts. The feedback capacitor counts the same
# way between the summing node and the two outputs. cmim maps a geometry {w l} in nm to farads.
# Returns a dict: unit_p, unit_n (eight each), other_p, other_n (sampling capacitors on the top plates that
# are not DAC units), feedback_p, feedback_n.
proc loopmodel::stage_caps {elements cmim outputs} {
    lassign $outputs out_p out_n
    set side_of [dict create topp p topn n sp p sn n $out_p p $out_n n]
    foreach side {p n} {
        set unit($side) [lrepeat 8 0.0]
        set count($side) [lrepeat 8 0]
        set other($side) 0.0
        set feedback($side) 0.0
    }
    foreach element $elements {
        lassign $element kind name nodes params
        lassign $nodes a b
        if {$kind eq "cmim"} {
            set key [loopmodel::geometry $params $name]
            if {![dict exists $cmim $key]} {
                error "model: no capacitance for a cap_cmim of $key nm"
            }
            set m [expr {[dict exists $params m] ? int([loopmodel::number [dict get $params m]]) : 1}]
            set value [expr {$m * [dict get $cmim $key]}]
        } else {
            set value [loopmodel::number [dict get $params c]]
        }
        # Couplings count from either end, cmim only with its top plate first.
        foreach {top bottom} [expr {$kind eq "cmim" ? [list $a $b] : [list $a $b $b $a]}] {
            if {$top in {topp topn}} {
                set side [dict get $side_of $top]
                if {[regexp {^xu([0-7])_b([pn])$} $bottom -> k plate]} {
                    set sign [expr {$plate eq $side ? 1.0 : -1.0}]
                    lset unit($side) $k [expr {[lindex $unit($side) $k] + $sign * $value}]
                    if {$kind eq "cmim"} {
                        if {$plate ne $side} {
                            error "model: unit $k's $plate-side capacitor sits on $top"
                        }
                        lset count($side) $k [expr {[lindex $count($side) $k] + 1}]
                    }
                } elseif {$kind eq "cmim"} {
                    set other($side) [expr {$other($side) + $value}]
                }
            } elseif {$top in {sp sn} && $bottom in [list $out_p $out_n]} {
                set side [dict get $side_of $top]
                set sign [expr {[dict get $side_of $bottom] eq $side ? 1.0 : -1.0}]
                set feedback($side) [expr {$feedback($side) + $sign * $value}]
            }
        }
    }
    foreach side {p n} {
        if {$count($side) ne [lrepeat 8 1]} {
            error "model: the $side side holds unit capacitors $count($side) times for units 0 to 7, not once each"
        }
        if {$feedback($side) <= 0} {
            error "model: no feedback capacitor on the $side side"
        }
    }
    return [dict create unit_p $unit(p) unit_n $unit(n) other_p $other(p) other_n $other(n) \
        feedback_p $feedback(p) feedback_n $feedback(n)]
}

# Unit k's weight: the mean of its two sides over the mean feedback capacitor, and the other sampling
# capacitors' weight the same way.
proc loopmodel::weights {caps} {
    set feedback [expr {([dict get $caps feedback_p] + [dict get $caps feedback_n]) / 2.0}]
    set units [lmap p [dict get $caps unit_p] n [dict get $caps unit_n] {
        expr {($p + $n) / 2.0 / $feedback}
    }]
    set other [expr {([dict get $caps other_p] + [dict get $caps other_n]) / 2.0 / $feedback}]
    return [list $units $other]
}

# INTEGRATOR FROM ITS OTA
# tau from a settling time to tol, and from a loop crossover frequency.
proc loopmodel::tau_from_settling {seconds tol} {
    return [expr {$seconds / log(1.0 / $tol)}]
}
proc loopmodel::tau_from_crossover {hertz} {
    return [expr {1.0 / (2.0 * acos(-1) * $hertz)}]
}

# COMPARATOR THRESHOLDS
# Comparator j compares y with the taps 16 + (2j - 7) and 16 - (2j - 7) of the 32-segment ladder, which
# the netlist brings out as t9 to t23: its threshold is their difference.
proc loopmodel::thresholds {taps} {
    set result {}
    foreach j {0 1 2 3 4 5 6 7} {
        set high [expr {16 + 2 * $j - 7}]
        set low [expr {16 - 2 * $j + 7}]
        foreach tap [list $high $low] {
            if {![dict exists $taps $tap]} {
                error "model: no ladder tap t$tap"
            }
        }
        lappend result [expr {[dict get $taps $high] - [dict get $taps $low]}]
    }
    return $result
}

# SEEDED DRAWS
# A small LCG, so that the same seed gives the same draw on every host and Tcl.
proc loopmodel::draw {seed count sigma} {
    set state [expr {$seed & 0x7fffffff}]
    set values {}
    while {[llength $values] < $count} {
        set state [expr {(1103515245 * $state + 12345) & 0x7fffffff}]
        set u1 [expr {($state + 0.5) / 2147483648.0}]
        set state [expr {(1103515245 * $state + 12345) & 0x7fffffff}]
        set u2 [expr {($state + 0.5) / 2147483648.0}]
        lappend values [expr {$sigma * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
    }
    return $values
}

# MODEL RUNS
# params is a dict of the parameter file's entries; arrays are lists under their base name.
proc loopmodel::write_params {path params} {
    set handle [open $path w]
    dict for {name value} $params {
        if {$name in {unit1 unit2 threshold offset}} {
            if {[llength $value] != 8} {
                close $handle
                error "model: $name holds [llength $value] values, not 8"
            }
            set k 0
            foreach item $value {
                puts $handle [format "%s_%d %.12e" $name $k $item]
                incr k
            }
        } else {
            puts $handle [format "%s %.12e" $name $value]
        }
    }
    close $handle
}

# Starts the compiled model on a parameter dict; loopmodel::finish waits for it.
proc loopmodel::start {image folder tag params} {
    set path [file join $folder $tag.params]
    set record [file join $folder $tag.codes]
    loopmodel::write_params $path $params
    file delete -force $record
    set handle [open [list | vvp -n $image +params=$path +codes=$record 2>@1] r]
    return [list $handle $tag $record [dict get $params counted_cycles]]
}

# Waits for a started run and returns {codes x1_peak y_peak}.
proc loopmodel::finish {started} {
    lassign $started handle tag record expected
    set output [read $handle]
    if {[catch {close $handle} message]} {
        error "model: run $tag failed\n$output$message"
    }
    if {![regexp -line {^x1_peak = (\S+)$} $output -> x1_peak] || ![regexp -line {^y_peak = (\S+)$} $output -> y_peak]} {
        error "model: run $tag printed no peaks\n$output"
    }
    if {![file exists $record]} {
        error "model: run $tag wrote no record $record"
    }
    set handle [open $record]
    set codes [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $codes] != $expected} {
        error "model: run $tag wrote [llength $codes] codes, expected $expected"
    }
    return [list $codes $x1_peak $y_peak]
}

# Runs the compiled model on a parameter dict and returns {codes x1_peak y_peak}.
proc loopmodel::run {image folder tag params} {
    return [loopmodel::finish [loopmodel::start $image $folder $tag $params]]
}

# Runs the model on each {tag params} of a list, width runs at a time (each vvp is one thread), and
# returns their results in the list's order. One failed run fails all, after the others have ended.
proc loopmodel::run_all {image folder runs {width 4}} {
    set results {}
    set count [llength $runs]
    for {set first 0} {$first < $count} {incr first $width} {
        set started {}
        foreach run [lrange $runs $first [expr {$first + $width - 1}]] {
            lassign $run tag params
            if {[catch {loopmodel::start $image $folder $tag $params} handle]} {
                set failure $handle
                break
            }
            lappend started $handle
        }
        foreach handle $started {
            if {[catch {loopmodel::finish $handle} result]} {
                if {![info exists failure]} {
                    set failure $result
                }
            } else {
                lappend results $result
            }
        }
        if {[info exists failure]} {
            error $failure
        }
    }
    return $results
}

# Counts of each code 0 to 8.
proc loopmodel::histogram {codes} {
    set counts [lrepeat 9 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 8} {
            error "model: code '$code' outside 0 to 8"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# BLOCK PARAMETERS AT ONE CORNER
# Runs the block decks (the network of the ota1, ota2 and noise benches once, with all three benches'
# analyses, and phasegen) and a deck of parts (ladder taps, reference at the pins, the capacitance of each
# cmim geometry) through the corner's header and netlist, and returns {params sources area}: the model's
# parameters without the run's own entries, a line for each naming where it came from, and unit 0's area
# in um^2. With noisy 0 the noise is zero. Needs blocks.tcl. Each integrator settles with the time
# constant of its OTA's loop crossover in the integrating phase; int1_settle's slewing run would cost
# several times as much.
proc loopmodel::measure {base root header netlist {noisy 1}} {
    set netlist_text [blocks::text_of $netlist]
    set core [loopmodel::flatten $netlist_text frontend]
    set second [loopmodel::flatten $netlist_text int2core]
    set geometries [lsort -unique [concat [loopmodel::geometries $core] [loopmodel::geometries $second]]]

    # PARTS DECK
    file mkdir $base
    set lines [list "Model parts: ladder taps, reference at the pins, cmim capacitance" \
        "vrp vrefp_src 0 0.85" "rrp vrefp_src vrefp 50" "vrn vrefn_src 0 0.35" "rrn vrefn_src vrefn 50" \
        "xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 0 ladder"]
    set k 0
    foreach geometry $geometries {
        lassign $geometry w l
        lappend lines "vc$k c$k 0 dc 0 ac 1" "xc$k c$k 0 cap_cmim w=${w}n l=${l}n"
        incr k
    }
    lappend lines ".control" "op" "print v(vrefp) v(vrefn) v(t9) v(t11) v(t13) v(t15) v(t17) v(t19) v(t21) v(t23)" \
        "ac lin 1 1meg 1meg"
    for {set j 0} {$j < $k} {incr j} {
        lappend lines "let cmim$j = abs(imag(i(vc$j))) / (2 * pi * 1e6)" "print cmim$j"
    }
    lappend lines ".endc" ".end"
    set parts [file join $base parts.sp]
    set handle [open $parts w]
    puts $handle [join $lines \n]
    close $handle

    # One run of the network gives both OTAs and the noise; with noisy 0 its noise analyses still run, and
    # only their post is left out.
    set posts [dict create \
        ota1 [list tclsh [file join $root benches ota_post.tcl] 1] \
        ota2 [list tclsh [file join $root benches ota_post.tcl] 2]]
    if {$noisy} {
        dict set posts noise [list tclsh [file join $root benches noise_post.tcl]]
    }
    set jobs [dict create \
        network [list [file join $root benches lib model_blocks.sp] $posts] \
        phasegen [list [file join $root benches phasegen.sp] {}] \
        parts [list $parts {}]]
    set out [blocks::run $jobs $base $root $header $netlist]

    # CAPACITORS
    set cmim [dict create]
    set k 0
    foreach geometry $geometries {
        dict set cmim $geometry [blocks::figure [dict get $out parts] cmim$k]
        incr k
    }
    lassign [loopmodel::weights [loopmodel::stage_caps $core $cmim {x1p x1n}]] unit1 other1
    lassign [loopmodel::weights [loopmodel::stage_caps $second $cmim {yp yn}]] unit2 ci2
    if {$other1 != 0} {
        error "model: int1 holds sampling capacitors other than its units"
    }

    # LADDER AND REFERENCE
    set taps [dict create]
    foreach tap {9 11 13 15 17 19 21 23} {
        dict set taps $tap [blocks::figure [dict get $out parts] "v\\(t$tap\\)"]
    }
    set vref [expr {[blocks::figure [dict get $out parts] {v\(vrefp\)}] - [blocks::figure [dict get $out parts] {v\(vrefn\)}]}]

    # OTAS, SETTLING, NOISE
    set transfer_ns [blocks::figure [dict get $out phasegen] p2_ns]
    set crossover1 [blocks::figure [dict get $out ota1] transfer_crossover1_hz]
    set crossover2 [blocks::figure [dict get $out ota2] transfer_crossover2_hz]
    set noise [expr {$noisy ? [blocks::figure [dict get $out noise] inband_uvrms] : 0.0}]
    set params [dict create \
        vref $vref \
        unit1 $unit1 unit2 $unit2 ci2 $ci2 \
        gain1 [expr {10 ** ([blocks::figure [dict get $out ota1] dc_gain_db] / 20.0)}] \
        gain2 [expr {10 ** ([blocks::figure [dict get $out ota2] dc_gain_db] / 20.0)}] \
        tau1_ns [expr {1e9 * [loopmodel::tau_from_crossover $crossover1]}] \
        tau2_ns [expr {1e9 * [loopmodel::tau_from_crossover $crossover2]}] \
        swing1 [expr {1e-3 * [blocks::figure [dict get $out ota1] swing_mv]}] \
        swing2 [expr {1e-3 * [blocks::figure [dict get $out ota2] swing_mv]}] \
        threshold [loopmodel::thresholds $taps] \
        noise_sigma [expr {1e-6 * $noise * sqrt(32)}] \
        transfer_ns $transfer_ns]
    set sources [list \
        [format "vref %.5f V: vrefp - vrefn at the pins, parts deck" $vref] \
        [format "unit1 %s of Cf1: int1 units with their top-plate couplings, from the netlist" [lmap w $unit1 {format %.6f $w}]] \
        [format "unit2 %s and ci2 %.5f of Cf2: int2 units and Ci2, from the netlist" [lmap w $unit2 {format %.6f $w}] $ci2] \
        [format "cmim %s F: capacitance of each geometry, parts deck" [join [lmap {g c} $cmim {format "%s %.4e" $g $c}] ", "]] \
        [format "gain1 %.1f (%.2f dB), swing1 %.1f mV: ota1 analysis of the network run" [dict get $params gain1] [blocks::figure [dict get $out ota1] dc_gain_db] [expr {1e3 * [dict get $params swing1]}]] \
        [format "gain2 %.1f (%.2f dB), swing2 %.1f mV: ota2 analysis of the network run" [dict get $params gain2] [blocks::figure [dict get $out ota2] dc_gain_db] [expr {1e3 * [dict get $params swing2]}]] \
        [format "tau1 %.3f ns: OTA1 crossover %.1f MHz in the integrating phase, ota1 analysis" [dict get $params tau1_ns] [expr {1e-6 * $crossover1}]] \
        [format "tau2 %.3f ns: OTA2 crossover %.1f MHz in the integrating phase, ota2 analysis" [dict get $params tau2_ns] [expr {1e-6 * $crossover2}]] \
        [format "transfer %.2f ns: phase 2's width, phasegen bench" $transfer_ns] \
        [format "thresholds %s mV: ladder taps, parts deck" [lmap t [dict get $params threshold] {format %.3f [expr {1e3 * $t}]}]] \
        [expr {$noisy ? [format "noise sigma %.1f uV a sample: noise analysis %.2f uVrms in band times sqrt(32)" \
            [expr {1e6 * [dict get $params noise_sigma]}] $noise] : "noise: none in the agreement run"}]]
    # The kit's mismatch figure holds for the unit's drawn area.
    set area {}
    foreach element $core {
        lassign $element kind name nodes params_of
        if {$kind eq "cmim" && [lindex $nodes 1] eq "xu0_bp"} {
            lassign [loopmodel::geometry $params_of $name] w l
            set area [expr {1e-6 * $w * $l}]
        }
    }
    return [list $params $sources $area]
}

# AGREEMENT WITH THE TRANSISTORS
# Each side is a list of {mean x1_peak y_peak} over the same levels. Returns {mean x1 y}: the largest
# mean-code difference in % of the 8-code full scale, and the largest peak difference in % of the
# transistors' largest peak. A level at zero input has a peak near zero, so a share of its own peak
# would mean nothing there.
proc loopmodel::agreement {transistors model} {
    if {[llength $transistors] == 0 || [llength $transistors] != [llength $model]} {
        error "model: [llength $transistors] transistor levels against [llength $model] model levels"
    }
    set largest(x1) 0.0
    set largest(y) 0.0
    foreach level $transistors {
        lassign $level mean x1 y
        set largest(x1) [expr {max($largest(x1), $x1)}]
        set largest(y) [expr {max($largest(y), $y)}]
    }
    foreach name {x1 y} {
        if {$largest($name) <= 0} {
            error "model: the transistors' $name peaks are all zero"
        }
    }
    set worst(mean) 0.0
    set worst(x1) 0.0
    set worst(y) 0.0
    foreach measured $transistors modelled $model {
        lassign $measured mean_t x1_t y_t
        lassign $modelled mean_m x1_m y_m
        set worst(mean) [expr {max($worst(mean), 100.0 * abs($mean_m - $mean_t) / 8.0)}]
        set worst(x1) [expr {max($worst(x1), 100.0 * abs($x1_m - $x1_t) / $largest(x1))}]
        set worst(y) [expr {max($worst(y), 100.0 * abs($y_m - $y_t) / $largest(y))}]
    }
    return [list $worst(mean) $worst(x1) $worst(y)]
}
