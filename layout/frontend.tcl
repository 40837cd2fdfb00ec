set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout rows.tcl]
begin frontend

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
set slotpitch 1.2
set unit 9.07
set plate [expr {$unit + 1.2}]
set pitchx [expr {$plate + 2.0}]
set pitchy [expr {$plate + 3.0}]

# Input tracks lie next to the devices, so that their short risers do not run beside the unit bottom
# plates' ones. The summing paths follow with vcmi between the sides and quiet tracks around them.
set trackorder {vinp vinn vss topp sp vcmi sn topn vrefn}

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
for {set c 0} {$c <= 21} {incr c} {
    for {set r 0} {$r <= 5} {incr r} { unitcap $c $r }
}

dummy_ring 22 6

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
        set side [expr {($c1 == 1) == ($half eq "top") ? "p" : "n"}]
        half_block $c1 $c2 $inner $half s$side x1$side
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

route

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
ports $ports
finish
