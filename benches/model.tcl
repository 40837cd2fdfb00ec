# Real-number model of the loop with its parameters from block runs at the corner: SNDR at -6 dBFS and
# the test mode's spur rise with one unit 1% off.

set root [pwd]
foreach library {blocks loop_model matching spectrum} {
    source [file join $root benches lib $library.tcl]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run it through signoff"
        exit 1
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]

# RUN PLAN
set fs 10e6
set osr 32
set counted 16384
set settle 512
set reset 16
set band [expr {$counted / (2 * $osr)}]
lassign [spectrum::coherent_bin $counted $fs 30e3] tone_bin tone_hz
# The tester's screen: 0.8 FS near 10 kHz, so that the harmonics of a unit error up to the 15th fall in
# band while the quantizer's own harmonics sit deep under the noise shaping, and 2^16 cycles, so that
# a spur stands clear of the shaped noise in its bin.
set screen_counted 65536
set screen_band [expr {$screen_counted / (2 * $osr)}]
lassign [spectrum::coherent_bin $screen_counted $fs 10e3] screen_bin screen_hz
set seed 1

set status [catch {
    # MODEL IMAGE
    set image [file join $folder model.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -o $image [file join $root model datsam_model.sv] [file join $root rtl dwa.sv] 2>@1

    # BLOCK PARAMETERS
    lassign [loopmodel::measure [file join $folder blocks] $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] measured sources area
    puts "model parameters at $env(SIGNOFF_CORNER):"
    foreach line $sources {
        puts "  $line"
    }

    # DRAWS
    # Comparator offsets at the 10 mV limit. Unit errors at the kit's sigma for the unit's area, drawn for
    # each side and averaged as the weights are.
    set offsets [loopmodel::draw $seed 8 0.010]
    set unit_sigma [expr {1e-2 * [matching::kit_spread_pct $area]}]
    set errors_p [loopmodel::draw [expr {$seed + 1}] 8 $unit_sigma]
    set errors_n [loopmodel::draw [expr {$seed + 2}] 8 $unit_sigma]
    set drawn [lmap w [dict get $measured unit1] p $errors_p n $errors_n {expr {$w * (1.0 + ($p + $n) / 2.0)}}]
    puts [format "offsets %s mV, seed %d" [lmap o $offsets {format %+.2f [expr {1e3 * $o}]}] $seed]
    puts [format "unit errors at %.3f%% sigma: %s %%" [expr {100 * $unit_sigma}] \
        [lmap p $errors_p n $errors_n {format %+.3f [expr {50.0 * ($p + $n)}]}]]

    set base [dict merge $measured [dict create \
        unit1 $drawn offset $offsets noise_seed $seed input_dc 0 tmode 0 \
        reset_cycles $reset settle_cycles $settle counted_cycles $counted tone_cycles $tone_bin]]
    set full [dict get $measured vref]

    # SNDR AT -6 dBFS, AND AGAINST LEVEL
    set table [open [file join $folder sndr_levels.txt] w]
    puts $table "# level_dbfs sndr_db"
    # The records run nine at a time; each is one thread of Icarus. Nine make two batches of the 17
    # test-mode records below, and the int2 feedback fault reruns this bench at the end of CI, when the
    # other cores are idle.
    set levels {-80 -70 -60 -50 -40 -30 -20 -12 -6 -3 -2 -1}
    set runs [lmap level $levels {
        list sndr_[string map {- m} $level] [dict merge $base [dict create tone_amplitude [expr {$full * 10 ** ($level / 20.0)}]]]
    }]
    foreach level $levels result [loopmodel::run_all $image $folder $runs 9] {
        lassign $result codes
        set sndr [spectrum::sndr [spectrum::power $codes] $tone_bin $band]
        puts $table [format "%d %.2f" $level $sndr]
        puts [format "SNDR at %+d dBFS: %.2f dB" $level $sndr]
        if {$level == -6} {
            set sndr_6 $sndr
        }
    }
    close $table

    # SPUR RISE
    # At 0.8 of full scale every unit toggles. Unit k 1% off, largest in-band spur with the test mode
    # against that with DWA.
    set rises {}
    set error_spurs {}
    set runs {}
    foreach k {0 1 2 3 4 5 6 7} {
        set units [dict get $base unit1]
        lset units $k [expr {1.01 * [lindex $units $k]}]
        foreach mode {0 1} {
            lappend runs [list spur_${k}_$mode [dict merge $base [dict create unit1 $units tmode $mode \
                tone_amplitude [expr {0.8 * $full}] counted_cycles $screen_counted tone_cycles $screen_bin]]]
        }
    }
    # A nominal chip in test mode, for the screen margin below.
    lappend runs [list screen_nominal [dict merge $base [dict create tmode 1 tone_amplitude [expr {0.8 * $full}] \
        counted_cycles $screen_counted tone_cycles $screen_bin]]]
    set results [loopmodel::run_all $image $folder $runs 9]
    foreach k {0 1 2 3 4 5 6 7} {
        foreach mode {0 1} {
            lassign [lindex $results [expr {2 * $k + $mode}]] codes
            lassign [spectrum::largest_spur [spectrum::power $codes] $screen_bin $screen_band] power bin
            set spur($mode) [spectrum::dbfs $power 4.0]
            set at($mode) $bin
        }
        lappend rises [expr {$spur(1) - $spur(0)}]
        lappend error_spurs $spur(1)
        if {[lindex $rises end] == [tcl::mathfunc::min {*}$rises]} {
            # The datasheet's test-mode plot shows the unit that a tester sees least.
            file copy -force [file join $folder spur_${k}_1.codes] [file join $folder test_mode.codes]
            file copy -force [file join $folder spur_${k}_0.codes] [file join $folder dwa_mode.codes]
            set plotted $k
        }
        puts [format "unit %d 1%% off: largest spur %.1f dBFS (bin %d) in test mode, %.1f dBFS (bin %d) with DWA, rise %.1f dB" \
            $k $spur(1) $at(1) $spur(0) $at(0) [lindex $rises end]]
    }

    # SCREEN MARGIN
    # A nominal chip in test mode must stay clear of the bound that a 1% unit error exceeds, or the
    # tester cannot tell the two apart. The drawn units' own spread shows here.
    lassign [lindex $results end] codes
    lassign [spectrum::largest_spur [spectrum::power $codes] $screen_bin $screen_band] power bin
    set nominal [spectrum::dbfs $power 4.0]
    set bound [tcl::mathfunc::min {*}$error_spurs]
    puts [format "test mode, no unit off: largest spur %.1f dBFS (bin %d); a 1%% error on any unit gives at least %.1f dBFS" \
        $nominal $bin $bound]
} message]
if {$status} {
    puts stderr "model: $message"
    exit 1
}
puts "test_mode.codes and dwa_mode.codes hold unit $plotted's case"
puts [format "SNDR tone %.1f Hz, bin %d of %d, band to bin %d" $tone_hz $tone_bin $counted $band]
puts [format "screen tone %.1f Hz, bin %d of %d, band to bin %d" $screen_hz $screen_bin $screen_counted $screen_band]
puts [format "sndr_db = %.2f" $sndr_6]
puts [format "spur_rise_db = %.2f" [tcl::mathfunc::min {*}$rises]]
puts [format "screen_margin_db = %.2f" [expr {$bound - $nominal}]]
