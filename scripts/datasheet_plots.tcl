# Datasheet plots from one model bench run folder: tclsh scripts/datasheet_plots.tcl RUN OUT

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ota.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl MODEL_RUN_FOLDER OUTPUT_FOLDER"
    exit 1
}
lassign $argv run out
set corner [file tail [file normalize $run]]
file mkdir $out

proc plot {args} {
    global root
    if {[catch {exec tclsh [file join $root scripts plot.tcl] {*}$args 2>@1} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}

# MODEL
plot spectrum [file join $out spectrum.png] "Output spectrum, -6 dBFS tone near 30 kHz, model at $corner" \
    [file join $run sndr_m6.codes] "-6 dBFS"
plot sndr [file join $out sndr_level.png] "SNDR against input level, model at $corner" [file join $run sndr_levels.txt]
plot spectrum [file join $out test_mode.png] "One unit 1% off, 0.8 FS tone near 10 kHz, model at $corner" \
    [file join $run test_mode.codes] "test mode" [file join $run dwa_mode.codes] "DWA"

# OTA1 LOOP GAIN
# The OTA1 analysis of the network block run of the same model run, phase 1 (largest feedback factor), extracted core.
if {[catch {ota::read_wrdata [file join $run blocks network ota1_loop_1.dat] 2} rows]} {
    puts stderr "datasheet_plots: $rows"
    exit 1
}
set work [file join $root build plots]
file mkdir $work
set handle [open [file join $work ota1_loop.txt] w]
puts $handle "# freq_hz mag_db phase_deg"
foreach row $rows {
    puts $handle [join $row " "]
}
close $handle
plot loopgain [file join $out ota1_loop.png] "OTA1 loop gain in phase 1, extracted core at $corner" [file join $work ota1_loop.txt]
