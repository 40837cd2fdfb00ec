set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout rows.tcl]
begin int2core

# OTA2 SIZES
# Total width in um, length in um, fingers, as in xschem/ota2.sch (where w is the total over ng).
array set ota {
    tail  {140 1 14}   pair  {30 0.5 3}    sink  {60 2 6}     casn  {80 1 8}
    top   {240 2 24}   casp  {80 0.5 8}    cmfbc {6 6}        cmfbs {4 4}
}

# GRID AND PITCHES
set maxfingers 20
set rowwidth 150
set trackpitch 0.8
set spinepitch 0.6
set slotpitch 0.6       ;# a 25 fF plate is 5.2 um wide, so its six spine slots sit closer than the DAC's
set unit 4.03
set plate [expr {$unit + 1.2}]
set pitchx [expr {$plate + 2.0}]
set pitchy [expr {$plate + 3.0}]
set trackorder {yp x1p topp sp vss vcmi vrefn sn topn x1n yn}   ;# p and n nets apart

# SWITCH ROWS
set dac {}
set dacp {}
foreach k {0 1 2 3 4 5 6 7} {
    lappend dac [list msp$k 0.5 0.13 1 bp$k gxp x1p] [list mpn$k 0.5 0.13 1 bp$k gpn$k vrefn]
    lappend dac [list msn$k 0.5 0.13 1 bn$k gxn x1n] [list mnn$k 0.5 0.13 1 bn$k gnn$k vrefn]
    lappend dacp [list mpp$k 1 0.13 1 bp$k gpp$k vrefp] [list mnp$k 1 0.13 1 bn$k gnp$k vrefp]
}
set intsw {
    {swr1 4 0.13 1 topp p1 vcmi} {swr2 4 0.13 1 topn p1 vcmi}
    {swi1 4 0.13 1 topp p2 sp}   {swi2 4 0.13 1 topn p2 sn}
    {swc1 1 0.13 1 sp rst vcmi}  {swc2 1 0.13 1 sn rst vcmi}
    {swo 1 0.13 1 yn rst yp}
}
set ci2 {{msp 1 0.13 1 bp gxp x1p} {msn 1 0.13 1 bn gxn x1n} {msh 1 0.13 1 bn gsh bp}}

# Bootstraps of x1p, x1n and Ci2's bottom-plate short: input, gate, enable and its complement.
set boots {xp {x1p gxp p1d p1db} xn {x1n gxn p1d p1db} sh {bp gsh p2d p2db}}
set boot {}
set bootp {}
dict for {b nets} $boots {
    lassign $nets in gate en enb
    lappend boot [list bm2$b 1 0.13 1 bot$b $enb vss] [list bm4$b 2 0.13 1 $in $gate bot$b]
    lappend boot [list bm6$b 1 0.13 1 pg$b $gate bot$b] [list bm7$b 1 0.13 1 pg$b $en bot$b]
    lappend boot [list bm8$b 2 0.13 1 $gate vdd mid$b] [list bm9$b 2 0.13 1 mid$b $enb vss]
    lappend bootp [list bm10$b 1 0.13 1 pg$b $en vdd]
}

# OTA ROWS
# Matched pairs are split into halves placed ABBA; the input pair has a dummy finger at each end.
lassign $ota(pair) w l nf
set dummy [list [expr {double($w) / $nf}] $l 1 ts ts ts]
set otapair [concat [list [list pdl {*}$dummy]] [pair pair fn gn ts fp gp ts] [list [list pdr {*}$dummy]]]
set otapmos [concat [pair top tp vsp vdd tn vsp vdd] [list [list m1 {*}$ota(tail) ts vbp vdd]] \
    [pair casp yp vpc tp yn vpc tn] \
    {{m24 10 1 1 vsn vbp vdd} {m26 10 1 1 vnc vbp vdd} {m29 3 1 1 vpc vpc vdd} {m31 40 2 4 vsp vsp vdd}}]
set otanmos [concat [pair sink fp cmc vss fn cmc vss] [pair casn yp vnc fp yn vnc fn] \
    {{m25 5.85 2 1 vsn vsn vss} {m27 0.9 1 1 vnc vnc vss} {m28 5.85 2 1 vpc vsn vss} {m30 5.85 2 1 vsp vsn vss}}]
set cmfbn {
    {m12 0.5 0.13 1 yp p1 cmap} {m14 0.5 0.13 1 yn p1 cman} {m16 0.5 0.13 1 cmc p1 cmbp}
    {m17 0.5 0.13 1 cmc p1 cmbn} {m18 0.5 0.13 1 vcm p2 cmap} {m20 0.5 0.13 1 vcm p2 cman}
    {m22 0.5 0.13 1 vsn p2 cmbp} {m23 0.5 0.13 1 vsn p2 cmbn}
}
set cmfbp {{m13 1 0.13 1 yp p1b cmap} {m15 1 0.13 1 yn p1b cman} {m19 1 0.13 1 vcm p2b cmap} {m21 1 0.13 1 vcm p2b cman}}

# The bootstraps go lowest and the switch rows highest, right under the array, so that the summing
# nodes, top plates and unit bottom plates reach their switches over short spines.
foreach b {xp xn sh} {
    set gate [lindex [dict get $boots $b] 1]
    row p btop$b [list [list bm1$b 2 0.13 1 btop$b $gate vdd] [list bm3$b 4 0.13 1 btop$b pg$b $gate] \
        [list bm5$b 0.5 0.13 1 btop$b $gate pg$b]]
}
row n vss $otanmos
row p vdd $otapmos
row p ts $otapair
row n vss [concat $cmfbn $intsw $ci2 $boot $dac]
row p vdd [concat $cmfbp $dacp $bootp {{swp 1 0.13 1 yp rstb yn}}]

# UNIT ARRAY
# 14 x 6 plates: a ring of dummies around Cf2 in columns 1-2 and 11-12, Ci2 in 3-4 and 9-10 and the
# sixteen DAC units in 5-8. Rows 3-4 and 1-2 are halves mirrored about the horizontal axis, so each
# group's p and n units share the centre as centroid.
set arrayx 60.0
set arrayy [expr {$rowbase + 12.0}]
for {set c 0} {$c <= 13} {incr c} {
    for {set r 0} {$r <= 5} {incr r} { unitcap $c $r }
}
dummy_ring 14 6

# DAC units: p unit k at (column, row) below, n unit k mirrored to row 5 - row. Top-plate spines run
# in the column gaps and bottom-plate spines in the middle of their column.
set punits {{5 4} {5 3} {8 4} {8 3} {6 2} {6 1} {7 2} {7 1}}
foreach c {5 6 7 8} {
    set tophalf [expr {$c == 5 || $c == 8 ? "topp" : "topn"}]
    set bothalf [expr {$c == 5 || $c == 8 ? "topn" : "topp"}]
    lassign [plate_at $c 0] x
    halftop $c $c top $tophalf [expr {$x - 1.4}] 0
    halftop $c $c bottom $bothalf [expr {$x + $plate + 1.4}] 0
}
# vss spines in the outer slots of each DAC column keep the top-plate spines in the column gaps away from
# the bottom-plate ones, down to the switch rows
foreach c {5 6 7 8} {
    lassign [plate_at $c 0] x y
    foreach j {1 6} {
        rect via4 [expr {[slot $c $j] - 0.15}] [expr {$y + 0.15}] [expr {[slot $c $j] + 0.15}] [expr {$y + 0.45}]
        spine vss [slot $c $j] [expr {$y + 0.45}] [expr {$y + 4 * $pitchy + $plate - 0.3}]
    }
}
set k 0
foreach pos $punits {
    lassign $pos c r
    bottom $c $r bp$k [expr {$r + 1}]
    bottom $c [expr {5 - $r}] bn$k [expr {6 - $r}]
    incr k
}

# Ci2 and Cf2: half blocks of 2 columns x 2 rows, one metal5 and one metal6 sheet each, crossed so
# that the left top and right bottom blocks are the p side. The top halves go first, so that the first
# spine of yp and of yn, the one that reaches all of the net's tracks, lies in a block of its own.
foreach half {top bottom} {
    foreach {c1 c2 inner top bottom} {1 2 2 s y 3 4 4 top b 9 10 9 top b 11 12 11 s y} {
        set side [expr {($c1 < 5) == ($half eq "top") ? "p" : "n"}]
        half_block $c1 $c2 $inner $half $top$side $bottom$side
    }
}

# CMFB AND BOOTSTRAP CAPACITORS
# Stacked left of the array, their spines in a band 1.8 um apart further left.
set band {cmap cmbp yp cmc yn cmbn cman btopxp botxp btopxn botxn btopsh botsh}
set capy [expr {$arrayy + 2.0}]
foreach {inst side topnet botnet} [list c3 [lindex $ota(cmfbs) 0] cmap cmbp c4 [lindex $ota(cmfbs) 0] cman cmbn \
        c1 [lindex $ota(cmfbc) 0] yp cmc c2 [lindex $ota(cmfbc) 0] yn cmc \
        cbxp 25 btopxp botxp cbxn 25 btopxn botxn cbsh 25 btopsh botsh] {
    cmim $inst $side 28.5 $capy $topnet $botnet [expr {4.3 + 1.8 * [lsearch $band $topnet]}] [expr {4.3 + 1.8 * [lsearch $band $botnet]}]
    set capy [expr {$capy + $side + 1.2 + 5.0}]
}

route nearest

# PORTS
set ports {x1p x1n yp yn sp sn gp gn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db rst rstb}
foreach g {gpp gpn gnp gnn} { foreach k {0 1 2 3 4 5 6 7} { lappend ports $g$k } }
lappend ports cmc bp gsh gxp gxn vdd vss
ports $ports
finish
