set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# Old cells go first, because load would read the last run's frontend from disk.
file delete {*}[glob -nocomplain *.mag *.ext frontend.gds]
drc off
load frontend -silent

# OTA1 SIZES
# Total width in um, length in um, fingers, as in xschem/ota1.sch (where w is the total over ng).
array set ota {
    tail     {180 1 18}    pair     {120 0.25 12}  sink     {100 2 10}    casn     {50 0.5 5}
    top      {110 1 11}    casp     {160 0.5 16}   refin    {10.92 1 2}   refn     {5.4 2 1}
    refp     {10 1 1}      refc     {4.2 1 1}      follower {16 2 2}      boostin  {5 0.5 1}
    boostn   {4.4 2 1}     boostp   {20 1 2}       cmfbc    {10 10}       cmfbs    {6 6}
    res      {0.5 144}     refdiode {4.8 2 1}      comp     {6.3 6.3}
}

# GRID AND PITCHES
set maxfingers 20       ;# fingers per generated instance
set rowwidth 250
set trackpitch 0.8
set spinepitch 0.6
set unit 9.07
set plate [expr {$unit + 1.2}]
set pitchx [expr {$plate + 2.0}]
set pitchy [expr {$plate + 3.0}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ongrid {v} { return [expr {round($v / 0.005) * 0.005}] }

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
        load frontend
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
        # Input tracks lie next to the devices, so that their short risers do not run beside the unit
        # bottom plates' ones. The summing paths follow with vcmi between the sides and quiet tracks
        # around them.
        set first [lmap net {vinp vinn vss topp sp vcmi sn topn vrefn} {expr {$net in $upper ? $net : [continue]}}]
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

# SWITCH ROWS
set dac {}
set dacp {}
foreach k {0 1 2 3 4 5 6 7} {
    lappend dac [list msp$k 1 0.13 1 bp$k ginp vinp] [list mpn$k 1 0.13 1 bp$k gpn$k vrefn]
    lappend dac [list msn$k 1 0.13 1 bn$k ginn vinn] [list mnn$k 1 0.13 1 bn$k gnn$k vrefn]
    lappend dacp [list mpp$k 2 0.13 1 bp$k gpp$k vrefp] [list mnp$k 2 0.13 1 bn$k gnp$k vrefp]
}
set intsw {
    {swr1 4 0.13 1 topp p1 vcmi} {swr2 4 0.13 1 topn p1 vcmi}
    {swi1 4 0.13 1 topp p2 sp}   {swi2 4 0.13 1 topn p2 sn}
    {swc1 1 0.13 1 sp rst vcmi}  {swc2 1 0.13 1 sn rst vcmi}
    {swo 1 0.13 1 x1n rst x1p}
}
set boot {}
set bootp {}
foreach side {p n} {
    lappend boot [list bm2$side 1 0.13 1 bot$side p1db vss] [list bm4$side 2 0.13 1 vin$side gin$side bot$side]
    lappend boot [list bm6$side 1 0.13 1 pg$side gin$side bot$side] [list bm7$side 1 0.13 1 pg$side p1d bot$side]
    lappend boot [list bm8$side 2 0.13 1 gin$side vdd mid$side] [list bm9$side 2 0.13 1 mid$side p1db vss]
    lappend bootp [list bm10$side 1 0.13 1 pg$side p1d vdd]
}

# OTA ROWS
# Matched pairs are split into halves placed ABBA; the input pair has a dummy finger at each end.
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
proc dev {name key d g s} {
    global ota
    lassign $ota($key) w l nf
    return [list $name $w $l $nf $d $g $s]
}
lassign $ota(pair) w l nf
set dummy [list [expr {double($w) / $nf}] $l 1 ts ts ts]
set otapair [concat [list [list pdl {*}$dummy]] [pair pair fn gn ts fp gp ts] [list [list pdr {*}$dummy]]]
set otapmos [concat [pair top tp vsp vdd tn vsp vdd] [list [dev m1 tail ts vsp vdd]] \
    [pair casp x1p vpc tp x1n vpc tn] \
    [list [dev m24 refin vsn vbp vdd] [dev m27 refp vsp vsp vdd] [dev m29 refc vpc vpc vdd]] \
    [list [dev m34 boostp btp vsp vdd] [dev m31 boostin gbp fp btp] [dev m32 boostin vss vfr btp]] \
    [list [dev m36 boostin vss vfr btn] [dev m35 boostin gbn fn btn] [dev m38 boostp btn vsp vdd]]]
set otanmos [concat [pair sink fp cmc vss fn cmc vss] [pair casn x1p gbp fp x1n gbn fn] \
    [list [dev m33 boostn gbp vsn vss] [dev m25 refdiode vsn vsn vss] [dev m26 refn vsp vsn vss]] \
    [list [dev m28 refn vpc vsn vss] [dev m30 follower vdd vsn vfr] [dev m37 boostn gbn vsn vss]]]
# The CMFB switches join the switch rows, which keeps the clocks out of the OTA's channels.
set cmfbn {
    {m12 0.5 0.13 1 x1p p1 cmap} {m14 0.5 0.13 1 x1n p1 cman} {m16 0.5 0.13 1 cmc p1 cmbp}
    {m17 0.5 0.13 1 cmc p1 cmbn} {m18 0.5 0.13 1 vcm p2 cmap} {m20 0.5 0.13 1 vcm p2 cman}
    {m22 0.5 0.13 1 vsn p2 cmbp} {m23 0.5 0.13 1 vsn p2 cmbn}
}
set cmfbp {{m13 1 0.13 1 x1p p1b cmap} {m15 1 0.13 1 x1n p1b cman} {m19 1 0.13 1 vcm p2b cmap} {m21 1 0.13 1 vcm p2b cman}}

row n vss $otanmos
row p vdd $otapmos
row p ts $otapair
row n vss [concat $cmfbn $intsw $boot $dac]
row p vdd [concat $cmfbp $dacp $bootp {{swp 1 0.13 1 x1p rstb x1n}}]
row p btopp {{bm1p 2 0.13 1 btopp ginp vdd} {bm3p 4 0.13 1 btopp pgp ginp} {bm5p 0.5 0.13 1 btopp ginp pgp}}
row p btopn {{bm1n 2 0.13 1 btopn ginn vdd} {bm3n 4 0.13 1 btopn pgn ginn} {bm5n 0.5 0.13 1 btopn ginn pgn}}

# UNIT ARRAY
# 22 x 6 plates: a ring of dummies around 16 Cf1 columns with the 16 DAC units in the middle four.
# Rows 3-4 and 1-2 are halves mirrored about the horizontal axis; unit k of the p side mirrors
# unit k of the n side, and both sides share the centre as centroid.
set arrayx 54.0
set arrayy [expr {$rowbase + 12.0}]
proc plate_at {c r} {
    global arrayx arrayy pitchx pitchy
    return [list [expr {$arrayx + $c * $pitchx}] [expr {$arrayy + $r * $pitchy}]]
}
proc slot {c j} {
    global arrayx pitchx
    return [expr {$arrayx + $c * $pitchx + 1.0 + $j * 1.2}]
}
proc unitcap {c r} {
    global unit
    lassign [plate_at $c $r] x y
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim u${c}_$r w $unit l $unit
}
for {set c 0} {$c <= 21} {incr c} {
    for {set r 0} {$r <= 5} {incr r} { unitcap $c $r }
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
for {set c 0} {$c <= 21} {incr c} {
    dummy_tab $c 0 0 -1
    dummy_tab $c 5 0 1
    if {$c < 21} { bridge $c 0 [expr {$c + 1}] 0; bridge $c 5 [expr {$c + 1}] 5 }
}
for {set r 1} {$r <= 4} {incr r} {
    dummy_tab 0 $r -1 0
    dummy_tab 21 $r 1 0
}
for {set r 0} {$r < 5} {incr r} { bridge 0 $r 0 [expr {$r + 1}]; bridge 21 $r 21 [expr {$r + 1}] }
lassign [plate_at 0 0] x y
rect via4 [expr {[slot 0 4] - 0.15}] [expr {$y + 0.15}] [expr {[slot 0 4] + 0.15}] [expr {$y + 0.45}]
spine vss [slot 0 4] [expr {$y + 0.45}] [expr {$y + 0.45}]

# top plate of a half column or half block: metal6 over its units, out through an island in the
# outer row gap to the spine at sx; the TopVia1 sits at the metal6 edge nearest to sx
proc halftop {c1 c2 half net sx} {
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
    if {$c1 != $c2} {
        rect metal6 [expr {$x1 + 0.8}] [expr {min($lo, $island - 0.32)}] [expr {$x2 + $plate - 0.8}] [expr {max($hi, $island + 0.94)}]
        island $net $sx $vx $island
        return
    }

    # A DAC column's sheet keeps inside both of its units' outer edges, and reaches its island through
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

# DAC units: p unit k at (column, row) below, n unit k mirrored to row 5 - row. The top plates'
# spines run in the column gaps, clear of the other units' bottom plates, and the bottom plates'
# spines keep to the middle of their column, away from them.
set punits {{9 4} {9 3} {12 4} {12 3} {10 2} {10 1} {11 2} {11 1}}
foreach c {9 10 11 12} {
    set tophalf [expr {$c == 9 || $c == 12 ? "topp" : "topn"}]
    set bothalf [expr {$c == 9 || $c == 12 ? "topn" : "topp"}]
    lassign [plate_at $c 0] x
    halftop $c $c top $tophalf [expr {$x - 1.4}]
    halftop $c $c bottom $bothalf [expr {$x + $plate + 1.4}]
}
set k 0
foreach pos $punits {
    lassign $pos c r
    bottom $c $r bp$k [expr {$r + 1}]
    bottom $c [expr {5 - $r}] bn$k [expr {6 - $r}]
    incr k
}

# Cf1: half blocks of 8 columns x 2 rows, one metal5 sheet and one metal6 sheet each
foreach {c1 c2 inner} {1 8 8 13 20 13} {
    foreach half {top bottom} {
        set r [expr {$half eq "top" ? 3 : 1}]
        set p [expr {($c1 == 1) == ($half eq "top")}]
        set sum [expr {$p ? "sp" : "sn"}]
        set outnet [expr {$p ? "x1p" : "x1n"}]
        halftop $c1 $c2 $half $sum [slot $inner [expr {$half eq "top" ? 3 : 4}]]
        for {set c $c1} {$c <= $c2} {incr c} {
            bridge $c $r $c [expr {$r + 1}] [expr {$plate / 2}]
            if {$c < $c2} { bridge $c $r [expr {$c + 1}] $r; bridge $c [expr {$r + 1}] [expr {$c + 1}] [expr {$r + 1}] }
        }
        bottom $inner $r $outnet [expr {$half eq "top" ? 6 : 1}]
    }
}

# BOOTSTRAP, CMFB AND COMPENSATION CAPACITORS
# Their spines run some 200 um down to the OTA rows, so they keep 1.5 um apart, and each output
# has a CMFB node on either side. The compensation pair sits between the CMFB and bootstrap
# capacitors, one plate each way, so that both outputs see one top and one bottom plate.
set band {cmap cmbp x1p cmc x1n cmbn cman btopp botp btopn botn}
set capy [expr {$arrayy + 2.0}]
foreach {inst side topnet botnet} [list c3 [lindex $ota(cmfbs) 0] cmap cmbp c4 [lindex $ota(cmfbs) 0] cman cmbn \
        c1 [lindex $ota(cmfbc) 0] x1p cmc c2 [lindex $ota(cmfbc) 0] x1n cmc \
        c5 [lindex $ota(comp) 0] x1p x1n c6 [lindex $ota(comp) 0] x1n x1p cbp 25 btopp botp cbn 25 btopn botn] {
    cmim $inst $side 24.5 $capy $topnet $botnet [expr {4.3 + 1.8 * [lsearch $band $topnet]}] [expr {4.3 + 1.8 * [lsearch $band $botnet]}]
    set capy [expr {$capy + $side + 1.2 + 5.0}]
}

# CMFB RESISTOR
# Upright at the right of the device rows, under the array's dummy column.
lassign $ota(res) w l
set rx [expr {$arrayx + 21 * $pitchx + 1.0}]
box [format %.3fum $rx] 2um [format %.3fum $rx] 2um
magic::gencell sg13g2::rppd r1 w $w l $l bar 0 guard 0
select cell r1
lassign [box values] x0 y0 x1 y1
set rc [expr {($x0 + $x1) / 2}]
set rtop [expr {$y1 - 0.3}]
set rbot [expr {$y0 + 0.3}]
rect via2 [expr {$rc - 0.15}] [expr {$rtop - 0.15}] [expr {$rc + 0.15}] [expr {$rtop + 0.15}]
rect metal3 [expr {$rc - 0.15}] [expr {$rtop - 0.15}] [expr {$rc + 1.65}] [expr {$rtop + 0.15}]
rect via3 [expr {$rc + 1.35}] [expr {$rtop - 0.15}] [expr {$rc + 1.65}] [expr {$rtop + 0.15}]
spine vfr [expr {$rc + 1.5}] $rtop $rtop
rect via2 [expr {$rc - 0.15}] [expr {$rbot - 0.15}] [expr {$rc + 0.15}] [expr {$rbot + 0.15}]
rect via3 [expr {$rc - 0.15}] [expr {$rbot - 0.15}] [expr {$rc + 0.15}] [expr {$rbot + 0.15}]
rect metal3 [expr {$rc - 0.15}] [expr {$rbot - 0.15}] [expr {$rc + 0.15}] [expr {$rbot + 0.45}]
spine vss $rc $rbot $rbot

# TRACKS
set tracks {}           ;# net -> channel -> y
dict for {ch info} $channels {
    lassign $info y0 nets
    set i 0
    foreach net $nets {
        dict set tracks $net $ch [expr {$y0 + 0.15 + $i * $trackpitch}]
        incr i
    }
}

# SPINE PLACEMENT
# Spines from plates and the resistor first reach over all their net's tracks; then every other
# net gets one spine near the middle of its terminals, clear of the others.
proc span {net} {
    global tracks
    set ys [dict values [dict get $tracks $net]]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    return [list $lo [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $lo + 0.6)}]]
}
set spines [lmap s $spines {
    lassign $s net x lo hi
    lassign [span $net] tlo thi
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
    set sxs [lmap s $spines {expr {[lindex $s 0] eq $net ? [lindex $s 1] : [continue]}}]
    dict for {ch ty} $chs {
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

# UNIT SHIELDS
# vrefn's track lies between topn's and the first unit track, so it runs along all of topn's.
dict for {ch ty} [dict get $tracks topn] {
    if {![dict exists $tracks vrefn $ch]} continue
    set xs [lmap s $spines {expr {[lindex $s 0] in {topn vrefn} ? [lindex $s 1] : [continue]}}]
    lappend xs {*}[lmap t $terms {expr {[lindex $t 0] in {topn vrefn} && [lindex $t 3] == $ch ? [lindex $t 1] : [continue]}}]
    set vy [dict get $tracks vrefn $ch]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$vy - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$vy + 0.15}]
}

# vss lines in the outer slots of every unit column keep the top-plate spines in the column gaps
# away from the bottom-plate spines, from the top unit down past the lowest unit track
set ys {}
foreach k {0 1 2 3 4 5 6 7} { foreach net [list bp$k bn$k] { lappend ys {*}[dict values [dict get $tracks $net]] } }
set shieldlo [expr {[tcl::mathfunc::min {*}$ys] - 0.45}]
foreach c {9 10 11 12} {
    lassign [plate_at $c 0] x y0
    lassign [plate_at $c 4] x y4
    foreach j {1 6} {
        set sx [slot $c $j]
        rect via4 [expr {$sx - 0.15}] [expr {$y0 + 0.15}] [expr {$sx + 0.15}] [expr {$y0 + 0.45}]
        rect metal4 [expr {$sx - 0.15}] $shieldlo [expr {$sx + 0.15}] [expr {$y4 + $plate - 0.3}]
    }

    # metal5 between the sheets and the bottom-plate spines in the gaps they cross
    foreach r {1 3} {
        set g [expr {$arrayy + $r * $pitchy + $plate}]
        rect metal5 [expr {$x + 1.95}] [expr {$g + 0.5}] [expr {$x + 8.45}] [expr {$g + 2.5}]
        foreach j {1 6} { rect via4 [expr {[slot $c $j] - 0.15}] [expr {$g + 1.35}] [expr {[slot $c $j] + 0.15}] [expr {$g + 1.65}] }
    }

    # In the middle gap the same metal5 also screens each inner TopVia1 from the other half's unit.
    set g [expr {$arrayy + 2 * $pitchy + $plate}]
    rect metal5 $x [expr {$g + 0.25}] [expr {$x + 2.45}] [expr {$g + 1.2}]
    rect metal5 [expr {$x + 2.45}] [expr {$g + 0.5}] [expr {$x + 7.95}] [expr {$g + 2.5}]
    rect metal5 [expr {$x + 7.95}] [expr {$g + 1.8}] [expr {$x + $plate}] [expr {$g + 2.75}]
    rect via4 [expr {[slot $c 1] - 0.15}] [expr {$g + 0.6}] [expr {[slot $c 1] + 0.15}] [expr {$g + 0.9}]
    rect via4 [expr {[slot $c 6] - 0.15}] [expr {$g + 2.1}] [expr {[slot $c 6] + 0.15}] [expr {$g + 2.4}]
}

# PORTS
set ports {vinp vinn x1p x1n sp sn gp gn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn p1 p1b p2 p2b p1d p1db rst rstb}
foreach g {gpp gpn gnp gnn} { foreach k {0 1 2 3 4 5 6 7} { lappend ports $g$k } }
lappend ports vdd vss
set index 1
set pad 2.0
foreach net $ports {
    if {[lsearch -index 0 $spines $net] < 0} {
        # a port that nothing inside uses keeps a pad at the left edge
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

select top cell
puts "frontend: [box values]"
save frontend
writeall force
gds write frontend.gds
quit -noprompt
