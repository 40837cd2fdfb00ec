# Compares level jobs of mod_dc run at two solver settings: every code after release must be the same,
# and the peaks of x1 and y within a share of the reference run's.
#
#   tclsh scripts/reltol_check.tcl REFERENCE_LEVEL_FOLDER TIGHT_LEVEL_FOLDER ...

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave modulator blocks loop_model} {
    source [file join $root benches lib $library.tcl]
}

namespace eval reltol {
    variable peak_share 0.01
    variable read_offset 30e-9       ;# code of a cycle is read this long after the next rising clk
}

# A SPICE number with its scale suffix, if any
proc reltol::number {word} {
    if {[catch {loopmodel::number $word} value]} {
        error "reltol: '$word' is not a number"
    }
    return $value
}

# Supply, clock period, first rising clk edge and release of rst_n, from a level's deck.
proc reltol::timing {deck} {
    set text [blocks::text_of $deck]
    if {![regexp -line {^vsup\s+vdd\s+0\s+(\S+)} $text -> vdd]} {
        error "reltol: $deck has no vsup line"
    }
    if {![regexp -line {^vclk\s+\S+\s+0\s+pulse\(\s*0\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)\s*\)} $text -> delay rise period]} {
        error "reltol: $deck has no vclk pulse"
    }
    if {![regexp -line {^vrst\s+\S+\s+0\s+pwl\(\s*0\s+0\s+(\S+)} $text -> release]} {
        error "reltol: $deck has no vrst pwl"
    }
    foreach name {vdd delay rise period release} {
        set $name [number [set $name]]
    }
    return [dict create vdd $vdd edge [expr {$delay + $rise / 2.0}] period $period release $release]
}

# Codes read after each rising clk from the first after release to the record's end, and both peaks.
proc reltol::figures {folder} {
    variable read_offset
    set timing [timing [file join $folder deck.sp]]
    set table [wave::read [file join $folder wave.txt]]
    set times [wave::column $table time]
    dict with timing {}
    set first [expr {int(ceil(($release - $edge) / $period))}]
    set start [expr {$edge + $first * $period + $read_offset}]
    set count [expr {int(floor(([lindex $times end] - $start) / $period)) + 1}]
    if {$count < 1} {
        error "reltol: $folder holds no cycle after release"
    }
    return [dict create codes [dsm::codes $table {code0 code1 code2 code3} $start $period $count [expr {$vdd / 2.0}]] \
        x1 [dsm::peak_difference $table x1p x1n $release] y [dsm::peak_difference $table yp yn $release]]
}

# A list of lines and whether the pair agrees.
proc reltol::compare {reference tight} {
    variable peak_share
    set a [figures $reference]
    set b [figures $tight]
    set lines {}
    set agree 1
    set codes_a [dict get $a codes]
    set codes_b [dict get $b codes]
    set n [expr {min([llength $codes_a], [llength $codes_b])}]
    set differ 0
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $codes_a $k] != [lindex $codes_b $k]} {
            incr differ
        }
    }
    if {[llength $codes_a] != [llength $codes_b]} {
        lappend lines "cycles: [llength $codes_a] against [llength $codes_b]"
        set agree 0
    }
    lappend lines "codes: $n cycles, $differ differ"
    if {$differ > 0} {
        set agree 0
    }
    foreach name {x1 y} {
        set pa [dict get $a $name]
        set pb [dict get $b $name]
        set share [expr {$pa > 0 ? abs($pb - $pa) / $pa : 1.0}]
        lappend lines [format "%s peak: %.2f mV against %.2f mV, %.3f%% apart" $name [expr {1e3 * $pa}] [expr {1e3 * $pb}] [expr {100 * $share}]]
        if {$share > $peak_share} {
            set agree 0
        }
    }
    return [list $lines $agree]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/reltol_check.tcl REFERENCE TIGHT ..."
        exit 2
    }
    set failed 0
    foreach {reference tight} $argv {
        if {[catch {reltol::compare $reference $tight} result]} {
            puts "$tight: $result"
            set failed 1
            continue
        }
        lassign $result lines agree
        puts "$tight against $reference: [expr {$agree ? "same" : "DIFFERENT"}]"
        foreach line $lines {
            puts "    $line"
        }
        if {!$agree} {
            set failed 1
        }
    }
    exit $failed
}
