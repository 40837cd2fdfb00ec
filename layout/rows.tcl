proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ongrid {v} { return [expr {round($v / 0.005) * 0.005}] }

# START
# Old cells go first, because load would read the last run's cell from disk.
proc begin {cell} {
    global root
    set ::cellname $cell
    set out [file join $root build layout $cell]
    file mkdir $out
    cd $out
    file delete {*}[glob -nocomplain *.mag *.ext]
    drc off
    load $cell -silent
}

# DEVICES
# A device is {name model w_total l nf d g s}. Gate contacts sit below each finger and source
# and drain contacts get metal2 stubs, so gates leave downwards and diffusions upwards.
set labels {}
proc gen {inst model w l nf x y} {
    global labels
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    # Below 1 um the gate's metal2 stub would sit too close to the drain's, so such a gate stays on metal1.
    magic::gencell sg13g2::$model $inst w $w l $l nf $nf guard 0 topc 0 botc 1 viagate [expr {$w < 1 ? 0 : 100}]
    select cell $inst
    set bb [box values]
    set def [instance list celldef]
    if {![dict exists $labels $def]} {
        load $def
        select top cell
        set cb [box values]
        set found {}
        foreach key {d s g} name [expr {$nf == 1 ? {D S G} : {D0 S1 G0}}] {
            findlabel $name
            set b [box values]
            dict set found $key [list [expr {[lindex $b 0] - [lindex $cb 0]}] [expr {[lindex $b 1] - [lindex $cb 1]}]]
        }
        dict set labels $def $found
        load $::cellname
    }
    set found [dict get $labels $def]
    return [list $bb [dict get $found d] [dict get $found s] [dict get $found g]]
}

# A row of MOS devices over one well and one tap strip, split into more rows past rowwidth.
set rowbase 0
set terms {}            ;# {net x y channel}
set channels {}         ;# channel -> y of its first track and its nets
set nch 0
proc row {kind bulk devices} {
    global rowbase maxfingers rowwidth terms channels nch
    set model [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set pieces {}
    foreach dev $devices {
        lassign $dev name w l nf d g s
        set wf [ongrid [expr {double($w) / $nf}]]
        for {set first 0; set k 0} {$first < $nf} {incr first $maxfingers; incr k} {
            set n [expr {min($maxfingers, $nf - $first)}]
            lappend pieces [list ${name}_$k $wf $l $n $d $g $s]
        }
    }
    while {[llength $pieces] > 0} {
        # pieces that fit in this row
        set x 2.0
        set here {}
        while {[llength $pieces] > 0} {
            lassign [lindex $pieces 0] name wf l n
            set width [expr {$n * ($l + 0.38) + 1.6}]
            if {[llength $here] > 0 && $x + $width > $rowwidth} break
            lappend here [lindex $pieces 0]
            set pieces [lrange $pieces 1 end]
            set x [expr {$x + $width}]
        }
        set lower [lsort -unique [concat $bulk [lmap p $here {lindex $p 5}]]]
        set upper [lsort -unique [concat {*}[lmap p $here {lrange $p 4 4}] {*}[lmap p $here {lindex $p 6}]]]
        # the nets of trackorder first, in its order, next to the devices
        set first [lmap net $::trackorder {expr {$net in $upper ? $net : [continue]}}]
        set upper [concat $first [lmap net $upper {expr {$net in $first ? [continue] : $net}}]]

        # lower channel, tap strip, devices
        set low $nch; incr nch
        dict set channels $low [list [expr {$rowbase + 0.5}] $lower]
        set tapy [expr {$rowbase + 0.5 + [llength $lower] * 0.8 + 0.4}]
        set devy [expr {$tapy + 0.5 + 0.7}]
        set x 2.0
        set top $devy
        foreach p $here {
            lassign $p name wf l n d g s
            lassign [gen $name $model $wf $l $n $x $devy] bb dpos spos gpos
            set x0 [lindex $bb 0]; set y0 [lindex $bb 1]
            set pitch [expr {[lindex $spos 0] - [lindex $dpos 0]}]
            for {set i 0} {$i <= $n} {incr i} {
                lappend terms [list [expr {$i % 2 ? $s : $d}] [expr {$x0 + [lindex $dpos 0] + $i * $pitch}] [expr {$y0 + [lindex $dpos 1]}] [expr {$low + 1}]]
            }
            for {set i 0} {$i < $n} {incr i} {
                set gx [expr {$x0 + [lindex $gpos 0] + $i * $pitch}]
                set gy [expr {$y0 + [lindex $gpos 1]}]
                if {$wf < 1} {
                    rect metal1 [expr {$gx - 0.1}] [expr {$gy - 0.3}] [expr {$gx + 0.1}] $gy
                    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.65}] [expr {$gx + 0.15}] [expr {$gy - 0.3}]
                    rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.6}] [expr {$gx + 0.1}] [expr {$gy - 0.3}]
                    set gy [expr {$gy - 0.45}]
                }
                lappend terms [list $g $gx $gy $low]
            }
            set top [expr {max($top, [lindex $bb 3])}]
            set x [expr {[lindex $bb 2] + 0.8}]
        }
        set right [expr {$x - 0.8}]

        # tap strip, tied to the bulk net at its left end
        set tap [expr {$kind eq "p" ? "nsd" : "psd"}]
        set tapc [expr {$kind eq "p" ? "nsc" : "psc"}]
        rect $tap 0.6 $tapy $right [expr {$tapy + 0.5}]
        rect $tapc 0.75 [expr {$tapy + 0.15}] [expr {$right - 0.15}] [expr {$tapy + 0.35}]
        rect metal1 0.7 [expr {$tapy + 0.1}] [expr {$right - 0.1}] [expr {$tapy + 0.4}]
        rect via1 0.8 [expr {$tapy + 0.1}] 1.1 [expr {$tapy + 0.4}]
        lappend terms [list $bulk 0.95 [expr {$tapy + 0.25}] $low]
        if {$kind eq "p"} {
            rect nwell 0.1 [expr {$tapy - 0.4}] [expr {$right + 0.6}] [expr {$top + 0.3}]
        }

        # upper channel
        set up $nch; incr nch
        dict set channels $up [list [expr {$top + 0.8}] $upper]
        set rowbase [expr {$top + 0.8 + [llength $upper] * 0.8 + 1.2}]
    }
}

# A matched pair of keys in the array ota, split into halves placed ABBA.
proc pair {key da ga sa db gb sb} {
    global ota
    lassign $ota($key) w l nf
    set h [expr {$nf / 2}]
    set r [expr {$nf - $h}]
    set wh [expr {double($w) * $h / $nf}]
    set wr [expr {$w - $wh}]
    return [list [list ${key}a $wh $l $h $da $ga $sa] [list ${key}b $wh $l $h $db $gb $sb] \
                 [list ${key}c $wr $l $r $db $gb $sb] [list ${key}d $wr $l $r $da $ga $sa]]
}

# SPINE BOOKKEEPING
# Every net has one or more metal4 spines; each of its metal3 tracks runs across all of them.
set spines {}           ;# {net x ylo yhi}
proc spine {net x ylo yhi} {
    global spines
    lappend spines [list $net $x $ylo $yhi]
}
proc spine_free {x ylo yhi} {
    global spines spinepitch
    foreach sp $spines {
        lassign $sp n sx lo hi
        if {abs($sx - $x) < $spinepitch && $lo < $yhi + 0.5 && $hi > $ylo - 0.5} { return 0 }
    }
    return 1
}

# CAPACITORS
# A single cmim with its plate at x y. Its spines run in a band to the left at topx and botx, so
# that none passes under another plate.
proc cmim {inst side x y topnet botnet topx botx} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim $inst w $side l $side
    set plate [expr {$side + 1.2}]
    rect metal6 [expr {$x + 0.8}] [expr {$y - 2.22}] [expr {$x + $plate - 0.8}] [expr {$y + $plate - 0.8}]
    island $topnet $topx [expr {$x + 1.12}] [expr {$y - 1.9}]
    rect metal5 [expr {$botx - 0.15}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$y + 0.75}]
    rect via4 [expr {$botx - 0.15}] [expr {$y + 0.3}] [expr {$botx + 0.15}] [expr {$y + 0.6}]
    spine $botnet $botx [expr {$y + 0.6}] [expr {$y + 0.6}]
}

# TopVia1 at vx under a top plate's metal6, a metal5 island from it to the spine at sx, and Via4
# down to the spine; y is the island's bottom.
proc island {net sx vx y} {
    rect via5 $vx $y [expr {$vx + 0.62}] [expr {$y + 0.62}]
    rect metal5 [expr {min($vx, $sx - 0.15)}] $y [expr {max($vx + 0.62, $sx + 0.15)}] [expr {$y + 0.62}]
    rect via4 [expr {$sx - 0.15}] [expr {$y + 0.16}] [expr {$sx + 0.15}] [expr {$y + 0.46}]
    spine $net $sx [expr {$y + 0.46}] [expr {$y + 0.46}]
}

# UNIT ARRAY
# Plates of side unit on a grid of pitchx by pitchy from arrayx, arrayy; column slots for spines
# every slotpitch from the plate's left edge.
proc plate_at {c r} {
    global arrayx arrayy pitchx pitchy
    return [list [expr {$arrayx + $c * $pitchx}] [expr {$arrayy + $r * $pitchy}]]
}
proc slot {c j} {
    global arrayx pitchx
    return [expr {$arrayx + $c * $pitchx + 1.0 + $j * $::slotpitch}]
}
proc unitcap {c r} {
    global unit
    lassign [plate_at $c $r] x y
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim u${c}_$r w $unit l $unit
}
# dummies: top plate tied to bottom plate through an outer tab, plates chained to vss
proc dummy_tab {c r dx dy} {
    global plate
    lassign [plate_at $c $r] x y
    set cx [expr {$x + $plate / 2}]; set cy [expr {$y + $plate / 2}]
    if {$dy != 0} {
        set e [expr {$dy < 0 ? $y : $y + $plate}]
        rect metal5 [expr {$cx - 2}] [expr {min($e, $e + $dy * 1.12)}] [expr {$cx + 2}] [expr {max($e, $e + $dy * 1.12)}]
        rect via5 [expr {$cx - 0.31}] [expr {min($e + $dy * 0.4, $e + $dy * 1.02)}] [expr {$cx + 0.31}] [expr {max($e + $dy * 0.4, $e + $dy * 1.02)}]
        rect metal6 [expr {$x + 0.8}] [expr {min($e + $dy * 1.34, $e - $dy * ($plate - 0.8))}] [expr {$x + $plate - 0.8}] [expr {max($e + $dy * 1.34, $e - $dy * ($plate - 0.8))}]
    } else {
        set e [expr {$dx < 0 ? $x : $x + $plate}]
        rect metal5 [expr {min($e, $e + $dx * 1.12)}] [expr {$cy - 2}] [expr {max($e, $e + $dx * 1.12)}] [expr {$cy + 2}]
        rect via5 [expr {min($e + $dx * 0.4, $e + $dx * 1.02)}] [expr {$cy - 0.31}] [expr {max($e + $dx * 0.4, $e + $dx * 1.02)}] [expr {$cy + 0.31}]
        rect metal6 [expr {min($e + $dx * 1.34, $e - $dx * ($plate - 0.8))}] [expr {$y + 0.8}] [expr {max($e + $dx * 1.34, $e - $dx * ($plate - 0.8))}] [expr {$y + $plate - 0.8}]
    }
}
proc bridge {c1 r1 c2 r2 {half 2.0}} {
    global plate
    lassign [plate_at $c1 $r1] x1 y1
    lassign [plate_at $c2 $r2] x2 y2
    if {$r1 == $r2} {
        set cy [expr {$y1 + $plate / 2}]
        rect metal5 [expr {$x1 + $plate - 0.1}] [expr {$cy - $half}] [expr {$x2 + 0.1}] [expr {$cy + $half}]
    } else {
        set cx [expr {$x1 + $plate / 2}]
        rect metal5 [expr {$cx - $half}] [expr {$y1 + $plate - 0.1}] [expr {$cx + $half}] [expr {$y2 + 0.1}]
    }
}
# A ring of dummies around the array's columns 1 to cols - 2 and rows 1 to rows - 2, chained to vss.
proc dummy_ring {cols rows} {
    set cl [expr {$cols - 1}]
    set rl [expr {$rows - 1}]
    for {set c 0} {$c <= $cl} {incr c} {
        dummy_tab $c 0 0 -1
        dummy_tab $c $rl 0 1
        if {$c < $cl} { bridge $c 0 [expr {$c + 1}] 0; bridge $c $rl [expr {$c + 1}] $rl }
    }
    for {set r 1} {$r < $rl} {incr r} {
        dummy_tab 0 $r -1 0
        dummy_tab $cl $r 1 0
    }
    for {set r 0} {$r < $rl} {incr r} { bridge 0 $r 0 [expr {$r + 1}]; bridge $cl $r $cl [expr {$r + 1}] }
    lassign [plate_at 0 0] x y
    rect via4 [expr {[slot 0 4] - 0.15}] [expr {$y + 0.15}] [expr {[slot 0 4] + 0.15}] [expr {$y + 0.45}]
    spine vss [slot 0 4] [expr {$y + 0.45}] [expr {$y + 0.45}]
}

# top plate of a half column or half block: metal6 over its units, out through an island in the
# outer row gap to the spine at sx; the TopVia1 sits at the metal6 edge nearest to sx
proc halftop {c1 c2 half net sx {straps 1}} {
    global plate pitchy
    set r [expr {$half eq "top" ? 3 : 1}]
    lassign [plate_at $c1 $r] x1 y1
    lassign [plate_at $c2 $r] x2 y2
    set vx [expr {max($x1 + 1.12, min($x2 + $plate - 1.74, $sx - 1.1))}]
    set lo [expr {$y1 + 0.8}]
    set hi [expr {$y1 + $pitchy + $plate - 0.8}]
    if {$half eq "top"} {
        set island [expr {$y1 + $pitchy + $plate + 0.94}]
        set mirror [expr {$y1 - 1.56}]
    } else {
        set island [expr {$y1 - 1.56}]
        set mirror [expr {$y1 + $pitchy + $plate + 0.94}]
    }
    if {$c1 != $c2 || !$straps} {
        rect metal6 [expr {$x1 + 0.8}] [expr {min($lo, $island - 0.32)}] [expr {$x2 + $plate - 0.8}] [expr {max($hi, $island + 0.94)}]
        island $net $sx $vx $island
        return
    }

    # A DAC column's sheet with straps keeps inside both of its units' outer edges, and reaches its island through
    # a strap. The inner edge gets the same strap, TopVia1 and metal5, so that both units of the half
    # see the same plate edges.
    rect metal6 [expr {$x1 + 0.8}] $lo [expr {$x2 + $plate - 0.8}] $hi
    set sl [expr {max($x1 + 0.8, min($vx - 0.32, $x2 + $plate - 2.44))}]
    foreach y [list $island $mirror] {
        rect metal6 $sl [expr {min($lo, $y - 0.32)}] [expr {$sl + 1.64}] [expr {max($hi, $y + 0.94)}]
    }
    island $net $sx $vx $island
    rect via5 $vx $mirror [expr {$vx + 0.62}] [expr {$mirror + 0.62}]
    rect metal5 [expr {max($x1, min($vx, $sx - 0.15))}] $mirror [expr {min($x2 + $plate, max($vx + 0.62, $sx + 0.15))}] [expr {$mirror + 0.62}]
}
proc bottom {c r net j} {
    lassign [plate_at $c $r] x y
    set sx [slot $c $j]
    rect via4 [expr {$sx - 0.15}] [expr {$y + 0.15}] [expr {$sx + 0.15}] [expr {$y + 0.45}]
    spine $net $sx [expr {$y + 0.45}] [expr {$y + 0.45}]
}

# A half block of units from column c1 to c2 in rows 1-2 or 3-4: one metal6 sheet on top, one metal5
# sheet of bridged bottom plates, their spines in column inner.
proc half_block {c1 c2 inner half topnet bottomnet} {
    global plate
    set r [expr {$half eq "top" ? 3 : 1}]
    halftop $c1 $c2 $half $topnet [slot $inner [expr {$half eq "top" ? 3 : 4}]]
    for {set c $c1} {$c <= $c2} {incr c} {
        bridge $c $r $c [expr {$r + 1}] [expr {$plate / 2}]
        if {$c < $c2} { bridge $c $r [expr {$c + 1}] $r; bridge $c [expr {$r + 1}] [expr {$c + 1}] [expr {$r + 1}] }
    }
    bottom $inner $r $bottomnet [expr {$half eq "top" ? 6 : 1}]
}

# TRACKS AND SPINES
proc span {net} {
    global tracks
    set ys [dict values [dict get $tracks $net]]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    return [list $lo [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $lo + 0.6)}]]
}
proc route {{reach all}} {
    global channels tracks spines terms spinepitch trackpitch
    set tracks {}
    dict for {ch info} $channels {
        lassign $info y0 nets
        set i 0
        foreach net $nets {
            dict set tracks $net $ch [expr {$y0 + 0.15 + $i * $trackpitch}]
            incr i
        }
    }

    # SPINE PLACEMENT
    # Spines from plates and the resistor first reach over all their net's tracks, or with reach
    # nearest only a net's first spine does and the others reach its nearest track; then every other
    # net gets one spine near the middle of its terminals, clear of the others.
    set seen {}
    set spines [lmap s $spines {
        lassign $s net x lo hi
        if {$reach eq "all" || $net ni $seen} {
            lappend seen $net
            lassign [span $net] tlo thi
        } else {
            set mid [expr {($lo + $hi) / 2}]
            set near {}
            foreach y [dict values [dict get $tracks $net]] {
                if {$near eq "" || abs($y - $mid) < abs($near - $mid)} {
                    set near $y
                }
            }
            set tlo [expr {$near - 0.15}]
            set thi [expr {$near + 0.15}]
        }
        list $net $x [expr {min($lo, $tlo)}] [expr {max($hi, $thi)}]
    }]
    dict for {net chs} $tracks {
        if {[lsearch -index 0 $spines $net] >= 0} continue
        lassign [span $net] lo hi
        set xs [lmap t $terms {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        set want [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 / $spinepitch) * $spinepitch + 0.3}]
        for {set n 0} {$n < 2000} {incr n} {
            set x [expr {$want + ($n % 2 ? 1 : -1) * (($n + 1) / 2) * $spinepitch}]
            if {$x > 0.5 && [spine_free $x $lo $hi]} break
        }
        spine $net $x $lo $hi
    }

    # DRAW
    foreach t $terms {
        lassign $t net x y ch
        set ty [dict get $tracks $net $ch]
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty - 0.15)}] [expr {$x + 0.1}] [expr {max($y, $ty + 0.15)}]
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    }
    dict for {net chs} $tracks {
        dict for {ch ty} $chs {
            set sxs [lmap s $spines {expr {[lindex $s 0] eq $net && [lindex $s 2] <= $ty && [lindex $s 3] >= $ty ? [lindex $s 1] : [continue]}}]
            set xs [concat $sxs [lmap t $terms {expr {[lindex $t 0] eq $net && [lindex $t 3] == $ch ? [lindex $t 1] : [continue]}}]]
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [expr {max([tcl::mathfunc::max {*}$xs], $lo + 0.6)}]
            rect metal3 [expr {$lo - 0.15}] [expr {$ty - 0.15}] [expr {$hi + 0.15}] [expr {$ty + 0.15}]
            foreach sx $sxs { rect via3 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}] }
        }
    }
    foreach s $spines {
        lassign $s net x lo hi
        rect metal4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    }
}

# PORTS
# A port that nothing inside uses keeps a pad at the left edge.
proc ports {names} {
    global spines
    set index 1
    set pad 2.0
    foreach net $names {
        if {[lsearch -index 0 $spines $net] < 0} {
            spine $net 0.3 $pad [expr {$pad + 1.0}]
            rect metal4 0.15 $pad 0.45 [expr {$pad + 1.0}]
            set pad [expr {$pad + 2.0}]
        }
        set s [lindex $spines [lsearch -index 0 $spines $net]]
        lassign $s net x lo hi
        set y [expr {($lo + $hi) / 2}]
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal4
        port make $index
        incr index
    }
}

# FINISH
proc finish {} {
    set cell $::cellname
    select top cell
    puts "$cell: [box values]"
    save $cell
    writeall force
    gds write ../$cell.gds
    quit -noprompt
}
