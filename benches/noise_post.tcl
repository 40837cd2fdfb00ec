# In-band input-referred noise from the noise deck's spectra, capacitances and anchor record.

set root [pwd]
source [file join $root benches lib ota.tcl]
source [file join $root benches lib noise.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise: run it through signoff"
    exit 1
}
set directory $env(SIGNOFF_DIR)
set band 156.25e3
set osr 32
set g1 0.25

set status [catch {
    set pairs {}
    foreach row [ota::read_wrdata [file join $directory noise_anchor.dat] 2] {
        lappend pairs [lrange $row 1 2]
    }
    set anchor [ota::anchor_error $pairs]
    if {$anchor > 5.0} {
        error [format "noise: an anchored node lies %.3f mV from its transient value, more than 5 mV" $anchor]
    }

    # SAMPLING CAPACITANCE AND TEMPERATURE
    set caps {}
    foreach row [ota::read_wrdata [file join $directory noise_caps.dat] 1] {
        lappend caps [lindex $row 1]
    }
    if {[llength $caps] != 4} {
        error "noise: noise_caps.dat holds [llength $caps] values, expected 4"
    }
    lassign $caps unit side unit2 side2
    set handle [open [file join $directory cells.spice]]
    set netlist [read $handle]
    close $handle
    set units [noise::cmim_on $netlist frontend {topp topn}]
    lassign [noise::unit_sum $units $unit $side] int1_p int1_n
    # int2's top plates hold Ci2 beside its eight DAC units, all of one unit size.
    set units2 [noise::cmim_on $netlist int2core {topp topn}]
    lassign [noise::unit_sum $units2 $unit2 $side2] int2_p int2_n
    set kelvin [lindex [ota::read_wrdata [file join $directory noise_temp.dat] 1] 0 1]

    # Unequal sides add their own kT/C, so the differential power is the mean of the two.
    set ktc1 [expr {([noise::ktc $kelvin $int1_p $osr] + [noise::ktc $kelvin $int1_n $osr]) / 2.0}]
    set ktc2 [expr {([noise::ktc $kelvin $int2_p $osr] + [noise::ktc $kelvin $int2_n $osr]) / 2.0}]

    # SAMPLED SUMMING-NODE NOISE
    foreach stage {int1 int2} {
        set freqs {}
        set density {}
        foreach row [ota::read_wrdata [file join $directory noise_$stage.dat] 1] {
            lappend freqs [lindex $row 0]
            lappend density [lindex $row 1]
        }
        set summing($stage) [noise::sampled_inband $freqs $density $band $osr]
    }

    # int2 is referred to the input through g1 and shaped by int1.
    set int2 [expr {($ktc2 + $summing(int2)) * [noise::second_stage_factor $g1 $osr]}]
    set total [expr {$ktc1 + $summing(int1) + $int2}]
} message]
if {$status} {
    puts stderr $message
    exit 1
}
puts [format "int1 units: %d on topp, %d on topn; int2 units: %d on topp, %d on topn" \
    [noise::unit_count $units topp] [noise::unit_count $units topn] [noise::unit_count $units2 topp] [noise::unit_count $units2 topn]]
puts [format "int1 sampling %.1f fF and %.1f fF, int2 sampling %.1f fF and %.1f fF per side, %.2f K" \
    [expr {1e15 * $int1_p}] [expr {1e15 * $int1_n}] [expr {1e15 * $int2_p}] [expr {1e15 * $int2_n}] $kelvin]
puts [format "int2 parts at its own input: kT/C %.1f uV, OTA2 %.1f uV" \
    [expr {1e6 * sqrt($ktc2)}] [expr {1e6 * sqrt($summing(int2))}]]
puts [format "ktc_uvrms = %.2f" [expr {1e6 * sqrt($ktc1)}]]
puts [format "ota1_uvrms = %.2f" [expr {1e6 * sqrt($summing(int1))}]]
puts [format "int2_uvrms = %.2f" [expr {1e6 * sqrt($int2)}]]
puts [format "inband_uvrms = %.2f" [expr {1e6 * sqrt($total)}]]
puts [format "anchor_mv = %.3f" $anchor]
