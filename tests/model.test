package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {blocks loop_model} {
    source [file join $root benches lib $library.tcl]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A two-unit core in the form of an extraction: unit k's plates are xuK_bp and xuK_bn. Units 2 to 7 are
# the same 100 fF geometry; unit 1's p side is drawn larger.
set core_lines {
    {.subckt frontend x1p x1n sp sn vss}
    {X1 sp x1p cap_cmim w=20u l=20u}
    {X2 sn x1n cap_cmim w=20u l=20u}
    {X3 topp xu1_bp cap_cmim w=11u l=10u}
    {X4 topn xu1_bn cap_cmim w=10u l=10u}
    {Cw1 topp xu1_bp 2e-15}
    {Cw2 xu1_bn topp 0.5f}
    {Cw3 sp x1n 10f}
    {Cw4 topp vss 30f}
}
foreach k {0 2 3 4 5 6 7} {
    lappend core_lines "X1$k topp xu${k}_bp cap_cmim w=10u l=10u" "X2$k topn xu${k}_bn cap_cmim w=10u l=10u"
}
lappend core_lines .ends
set core_text [join $core_lines \n]
set cmim [dict create {10000 10000} 100e-15 {11000 10000} 110e-15 {20000 20000} 400e-15]

test flatten-1 {instances expand with Magic's node names} -body {
    set text ".subckt unit top bot\nXC top bp cap_cmim w=1u l=2u m=2\nC1 bp bot 3f\n.ends\n.subckt frontend topp vss\nxu3 topp vss unit\n.ends"
    loopmodel::flatten $text frontend
} -result {{cmim xu3_xc {topp xu3_bp} {w 1u l 2u m 2}} {c xu3_c1 {xu3_bp vss} {c 3f}}}

test flatten-2 {a missing cell fails} -body {
    loopmodel::flatten ".subckt other a\n.ends" frontend
} -returnCodes error -result {model: no subcircuit frontend in the netlist}

test geometry-1 {geometries in nm} -body {
    loopmodel::geometries [loopmodel::flatten $core_text frontend]
} -result {{10000 10000} {11000 10000} {20000 20000}}

test caps-1 {couplings add on their own side and subtract across} -body {
    set caps [loopmodel::stage_caps [loopmodel::flatten $core_text frontend] $cmim {x1p x1n}]
    list [format %.4g [lindex [dict get $caps unit_p] 1]] [format %.4g [lindex [dict get $caps unit_n] 1]] \
        [format %.4g [lindex [dict get $caps unit_p] 0]] [format %.4g [dict get $caps feedback_p]] \
        [format %.4g [dict get $caps feedback_n]]
} -result {1.115e-13 1e-13 1e-13 3.9e-13 4e-13}

test caps-2 {weights over the mean feedback capacitor} -body {
    lassign [loopmodel::weights [loopmodel::stage_caps [loopmodel::flatten $core_text frontend] $cmim {x1p x1n}]] units other
    list [format %.5f [lindex $units 1]] [format %.5f [lindex $units 0]] $other
} -result {0.26772 0.25316 0.0}

test caps-3 {a unit missing on one side fails} -body {
    regsub {X4 topn xu1_bn[^\n]*\n} $core_text "" text
    loopmodel::stage_caps [loopmodel::flatten $text frontend] $cmim {x1p x1n}
} -returnCodes error -match glob -result {model: the n side holds unit capacitors 1 0 1 1 1 1 1 1 times*}

test caps-4 {a geometry without a measured capacitance fails} -body {
    loopmodel::stage_caps [loopmodel::flatten $core_text frontend] [dict remove $cmim {11000 10000}] {x1p x1n}
} -returnCodes error -result {model: no capacitance for a cap_cmim of 11000 10000 nm}

test thresholds-1 {tap differences in comparator order} -body {
    set taps [dict create]
    foreach tap {9 11 13 15 17 19 21 23} {
        dict set taps $tap [expr {0.35 + $tap / 64.0}]
    }
    lmap t [loopmodel::thresholds $taps] {format %.5f $t}
} -result {-0.21875 -0.15625 -0.09375 -0.03125 0.03125 0.09375 0.15625 0.21875}

test thresholds-2 {a missing tap fails} -body {
    loopmodel::thresholds [dict create 9 0.5 11 0.5]
} -returnCodes error -result {model: no ladder tap t23}

test draw-1 {the same seed gives the same draw, another seed another} -body {
    list [expr {[loopmodel::draw 1 8 0.01] eq [loopmodel::draw 1 8 0.01]}] \
        [expr {[loopmodel::draw 1 8 0.01] eq [loopmodel::draw 2 8 0.01]}]
} -result {1 0}

test draw-2 {a large draw has the sigma asked for} -body {
    set values [loopmodel::draw 7 4000 0.01]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {abs(sqrt($sum / 4000) - 0.01) < 0.0005}
} -result 1

test tau-1 {settling to 0.2% takes 6.2 time constants} -body {
    format %.3f [expr {1e9 * [loopmodel::tau_from_settling 24.86e-9 0.002]}]
} -result 4.000

test tau-2 {crossover at 100 MHz} -body {
    format %.4f [expr {1e9 * [loopmodel::tau_from_crossover 100e6]}]
} -result 1.5915

test histogram-1 {counts of each code} -body {
    loopmodel::histogram {0 8 8 4 4 4 3}
} -result {1 0 0 1 3 0 0 0 2}

test histogram-2 {a code outside 0 to 8 fails} -body {
    loopmodel::histogram {4 9}
} -returnCodes error -result {model: code '9' outside 0 to 8}

test params-1 {arrays need eight values} -body {
    loopmodel::write_params [makeFile {} short.params] [dict create unit1 {1 2 3}]
} -returnCodes error -result {model: unit1 holds 3 values, not 8}

test agree-1 {worst mean and peak differences, the worst level last} -body {
    lmap value [loopmodel::agreement {{0.8 0.25 0.33} {4.0 0.02 0.03} {7.2 0.25 0.32}} \
        {{0.8 0.25 0.33} {4.0 0.02 0.03} {7.24 0.20 0.30}}] {format %.3f $value}
} -result {0.500 20.000 6.061}

test agree-2 {the same levels with the worst one first} -body {
    lmap value [loopmodel::agreement {{7.2 0.25 0.32} {4.0 0.02 0.03} {0.8 0.25 0.33}} \
        {{7.24 0.20 0.30} {4.0 0.02 0.03} {0.8 0.25 0.33}}] {format %.3f $value}
} -result {0.500 20.000 6.061}

test agree-3 {unequal level counts fail} -body {
    loopmodel::agreement {{7.2 0.25 0.32}} {}
} -returnCodes error -result {model: 1 transistor levels against 0 model levels}

test figure-1 {the last of repeated figures, or the smallest} -body {
    list [blocks::figure "pm_deg = 76.1\nx\npm_deg = 85.7\n" pm_deg] [blocks::figure "pm_deg = 76.1\npm_deg = 85.7\n" pm_deg min]
} -result {85.7 76.1}

test figure-2 {a missing or garbled figure fails} -body {
    list [catch {blocks::figure "gain = 3\n" pm_deg} a] $a [catch {blocks::figure "pm_deg = nan\n" pm_deg} b] $b
} -result {1 {blocks: no pm_deg printed} 1 {blocks: pm_deg = 'nan' is not a number}}

test render-1 {header and netlist first, listed cells dropped, $ROOT inlined, core paths flattened} -body {
    set folder [makeDirectory render]
    file mkdir [file join $folder lib]
    write_file [file join $folder lib net.sp] "xcore a b frontend\nvc1 c1 xcore.xota.cmc 0\n"
    set deck [write_file [file join $folder deck.sp] \
        "Title\n.include \$ROOT/build/xschem/bias.spice\n.include \$ROOT/lib/net.sp\n.end\n"]
    set netlist [write_file [file join $folder cells.spice] ".subckt bias a\n.ends\n.subckt frontend a b\nX1 a b cap_cmim w=1u l=1u\n.ends\n"]
    set path [blocks::render $deck [file join $folder out] $folder /h.spice $netlist]
    set handle [open $path]
    set text [read $handle]
    close $handle
    string map [list $folder F] $text
} -result "Title\n.include \"/h.spice\"\n.include \"F/cells.spice\"\n* from lib/net.sp\nxcore a b frontend\nvc1 c1 xcore.xota_cmc 0\n\n.end\n\n"

test render-2 {a missing include fails} -body {
    set folder [makeDirectory render2]
    set deck [write_file [file join $folder deck.sp] "Title\n.include \$ROOT/lib/none.sp\n"]
    set netlist [write_file [file join $folder cells.spice] ".subckt frontend a\nxota a ota1\n.ends\n"]
    blocks::render $deck [file join $folder out] $folder /h.spice $netlist
} -returnCodes error -match glob -result {blocks: */lib/none.sp is missing}

test render-3 {a netlist without the core fails} -body {
    blocks::extracted_core ".subckt bias a\n.ends\n"
} -returnCodes error -result {blocks: the netlist holds no frontend}

test render-4 {paths flattened through each extracted cell's top-level instances alone} -body {
    set netlist ".subckt ota1 a\n.ends\n.subckt frontend a b\nxota a ota1\n.ends\n.subckt int2core a b\nX1 a b cap_cmim w=1u l=1u\n.ends\n"
    set deck "xcore a b frontend\nxcore2 a b\n+ int2core\nvc1 c1 xcore.xota.cmc 0\nvc2 c2 xcore2.xota.xm1.d 0\nv3 c3 yxcore2.xota.d 0\n.control\nprint v(xcore2.xu0.bp)\n.endc"
    set text $deck
    foreach cell {frontend int2core} {
        if {[blocks::extracted_core $netlist $cell]} {
            set text [blocks::flatten_paths $text $cell]
        }
    }
    list [blocks::extracted_core $netlist frontend] [blocks::extracted_core $netlist int2core] [lrange [split $text \n] 3 end]
} -result {0 1 {{vc1 c1 xcore.xota.cmc 0} {vc2 c2 xcore2.xota_xm1_d 0} {v3 c3 yxcore2.xota.d 0} .control {print v(xcore2.xu0_bp)} .endc}}

test render-5 {a cell instantiated with parameters after its name is still a schematic} -body {
    blocks::extracted_core ".subckt ota2 a\n.ends\n.subckt int2core a\nxota a ota2 m=1\n.ends\n" int2core
} -result 0

# BLOCK RUNS
# A real ngspice run of a deck that prints one figure, read by two posts: each result holds the run's
# text and its own post's, and a failing post fails the whole.
proc post_script {folder name line code} {
    return [list tclsh [write_file [file join $folder $name.tcl] \
        "puts \"$line \[file tail \$env(SIGNOFF_DIR)\]\"\nexit $code\n"]]
}
test run-1 {one run, two posts, and a job without posts} -body {
    set folder [makeDirectory blockrun1]
    set deck [write_file [file join $folder deck.sp] "Title\nr1 a 0 1k\nv1 a 0 2\n.control\nop\nprint v(a)\n.endc\n.end\n"]
    set netlist [write_file [file join $folder cells.spice] ".subckt frontend a\nX1 a 0 cap_cmim w=1u l=1u\n.ends\n"]
    set header [write_file [file join $folder header.spice] "* no models\n"]
    set out [blocks::run [dict create \
        both [list $deck [dict create first [post_script $folder p1 "gain_db = 10" 0] second [post_script $folder p2 "gain_db = 20" 0]]] \
        plain [list $deck {}]] [file join $folder out] $folder $header $netlist]
    list [lsort [dict keys $out]] [blocks::figure [dict get $out first] {v\(a\)}] \
        [blocks::figure [dict get $out first] gain_db] [blocks::figure [dict get $out second] gain_db] \
        [regexp {gain_db = 10 both} [dict get $out first]] [regexp {gain_db} [dict get $out plain]]
} -result {{first plain second} 2.000000e+00 10 20 1 0}

test run-2 {a failing post fails the run and names its result} -body {
    set folder [makeDirectory blockrun2]
    set deck [write_file [file join $folder deck.sp] "Title\nr1 a 0 1k\nv1 a 0 2\n.control\nop\nprint v(a)\n.endc\n.end\n"]
    set netlist [write_file [file join $folder cells.spice] ".subckt frontend a\nX1 a 0 cap_cmim w=1u l=1u\n.ends\n"]
    set header [write_file [file join $folder header.spice] "* no models\n"]
    blocks::run [dict create both [list $deck [dict create first [post_script $folder p1 "gain_db = 10" 0] \
        second [post_script $folder p3 "broken" 1]]]] [file join $folder out] $folder $header $netlist
} -returnCodes error -match glob -result {blocks: second: tclsh */p3.tcl failed: broken both*}

# PARAMETER PATH
# The block runs are replaced by printed text with known figures, so every parameter can be traced
# from what a block prints to what the model reads.
proc fake_blocks {jobs base root header netlist} {
    foreach name {network phasegen parts} {
        if {![dict exists $jobs $name]} {
            error "no $name job"
        }
    }
    foreach name {ota1 ota2 noise} {
        if {![dict exists [lindex [dict get $jobs network] 1] $name]} {
            error "no $name post on the network run"
        }
    }
    set parts "v(vrefp) = 8.49e-01\nv(vrefn) = 3.51e-01\n"
    foreach tap {9 11 13 15 17 19 21 23} {
        append parts "v(t$tap) = [expr {0.35 + $tap / 64.0}]\n"
    }
    # Capacitance in the order of the parts deck's geometries: 10, 11 by 10, 20 and 4.03 um
    foreach k {0 1 2 3} value {100e-15 110e-15 400e-15 25e-15} {
        append parts "cmim$k = $value\n"
    }
    return [dict create \
        ota1 "pm_deg = 76\ntransfer_crossover1_hz = 1.0e8\ntransfer_crossover2_hz = 2.0e7\npm_deg = 85\ndc_gain_db = 60.00\nswing_mv = 500.0\n" \
        ota2 "transfer_crossover1_hz = 1.0e8\ntransfer_crossover2_hz = 2.0e7\ndc_gain_db = 40.00\nswing_mv = 640.0\n" \
        noise "inband_uvrms = 50.00\n" \
        phasegen "gap_ns = 1.5\np1_ns = 46.0\np2_ns = 46.5\n" \
        parts $parts]
}
# int2's leaf cells with int2core's own schematic level above them
set second_text {
.subckt int2in topp topn inp inn ginp ginn gsh bp vss
XCP topp bp cap_cmim w=4.03u l=4.03u m=8
XCN topn bn cap_cmim w=4.03u l=4.03u m=8
.ends
.subckt dac2slice topp topn inp inn ginp ginn vrefp vrefn gpp gpn gnp gnn vdd vss
XCP topp bp cap_cmim w=4.03u l=4.03u m=1
XCN topn bn cap_cmim w=4.03u l=4.03u m=1
.ends
}

test path-1 {each block figure reaches its parameter} -setup {
    rename blocks::run real_run
    rename fake_blocks blocks::run
} -body {
    set netlist [write_file [makeFile {} path.spice] "$core_text\n$second_text\n[blocks::text_of [file join $root spice int2core.sp]]"]
    lassign [loopmodel::measure [makeDirectory path] $root /h.spice $netlist] params sources area
    set shown {}
    foreach name {vref gain1 gain2 swing1 swing2 tau1_ns tau2_ns transfer_ns noise_sigma ci2} {
        lappend shown $name [format %.5g [dict get $params $name]]
    }
    lappend shown unit1_1 [format %.5f [lindex [dict get $params unit1] 1]] unit2_0 [format %.5f [lindex [dict get $params unit2] 0]]
    lappend shown threshold_7 [format %.5f [lindex [dict get $params threshold] 7]] area [format %.1f $area]
} -cleanup {
    rename blocks::run fake_blocks
    rename real_run blocks::run
} -result {vref 0.498 gain1 1000 gain2 100 swing1 0.5 swing2 0.64 tau1_ns 1.5915 tau2_ns 7.9577 transfer_ns 46.5 noise_sigma 0.00028284 ci2 1 unit1_1 0.26772 unit2_0 0.12500 threshold_7 0.21875 area 100.0}

# LOW-GAIN CASE
# tests/cases/low_gain.txt holds a conversion with 30 dB OTAs at the three DC levels (see its first
# lines). The mean codes of an ideal model lie outside model_agree's 0.5%, and the model given the
# case's gains agrees.
set image [file join [makeDirectory lowgain] model.vvp]
exec iverilog -g2012 -Wno-timescale -o $image [file join $root model datsam_model.sv] [file join $root rtl dwa.sv]
proc read_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set levels {}
    foreach line [split $text \n] {
        if {[regexp {^level (\S+) mean (\S+) x1 (\S+) y (\S+)$} $line -> level mean x1 y]} {
            lappend levels [list $level $mean $x1 $y]
        } elseif {[regexp {^params (.*)$} $line -> params]} {
            set base $params
        }
    }
    return [list $base $levels]
}
proc model_levels {image base levels gain} {
    set result {}
    foreach level $levels {
        set run [dict merge $base [dict create gain1 $gain gain2 $gain input_dc [lindex $level 0]]]
        lassign [loopmodel::run $image [file dirname $image] level $run] codes x1 y
        set sum 0
        foreach code $codes {
            incr sum $code
        }
        lappend result [list [expr {double($sum) / [llength $codes]}] $x1 $y]
    }
    return $result
}

test lowgain-1 {an ideal model fails the recorded low-gain case} -body {
    lassign [read_case [file join $root tests cases low_gain.txt]] base levels
    set recorded [lmap level $levels {lrange $level 1 3}]
    set agree [loopmodel::agreement $recorded [model_levels $image $base $levels 1e9]]
    expr {[lindex $agree 0] > 0.5}
} -result 1

test lowgain-2 {the model given the case's gains agrees with it} -body {
    lassign [read_case [file join $root tests cases low_gain.txt]] base levels
    set recorded [lmap level $levels {lrange $level 1 3}]
    set agree [loopmodel::agreement $recorded [model_levels $image $base $levels [expr {10 ** 1.5}]]]
    list [expr {[lindex $agree 0] <= 0.5}] [expr {[lindex $agree 1] <= 10}] [expr {[lindex $agree 2] <= 10}]
} -result {1 1 1}

# RECORDS AT ONCE
test runall-1 {runs at once give the results of runs one by one, in the list's order, over two batches} -body {
    lassign [read_case [file join $root tests cases low_gain.txt]] base levels
    set runs {}
    set alone {}
    foreach level {-0.4 0.4 0} {
        set run [dict merge $base [dict create input_dc $level]]
        lappend runs [list at_$level $run]
        lappend alone [loopmodel::run $image [file dirname $image] alone $run]
    }
    set together [loopmodel::run_all $image [file dirname $image] $runs 2]
    list [llength $together] [expr {$together eq $alone}] [expr {[lindex $together 0] ne [lindex $together 1]}]
} -result {3 1 1}

test runall-2 {one failed run fails them all and is named} -body {
    lassign [read_case [file join $root tests cases low_gain.txt]] base levels
    set runs [list [list good $base] [list broken [dict remove $base gain1]]]
    loopmodel::run_all $image [file dirname $image] $runs
} -returnCodes error -match glob -result {*broken*}

test runall-3 {a run of a missing image fails} -body {
    lassign [read_case [file join $root tests cases low_gain.txt]] base levels
    loopmodel::run_all /nonexistent/model.vvp [file dirname $image] [list [list lost $base]]
} -returnCodes error -match glob -result {*run lost failed*}

cleanupTests
