#!/usr/bin/env tclsh
# Runs the DWA bench and the reset test in Icarus and prints failures and unknown_outputs.

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [expr {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""}]
if {$scratch} {
    set work [file join /tmp logic.[pid]]
} else {
    set work [file normalize $env(SIGNOFF_DIR)]
}
file mkdir $work
set rtl [file join $root rtl dwa.sv]

proc run_bench {work sources bench figure {arguments {}}} {
    set image [file join $work [file rootname [file tail $bench]].vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image $bench {*}$sources 2>@1} message]} {
        puts stderr "logic: compiling [file tail $bench] failed\n$message"
        exit 1
    }
    if {$message ne ""} {
        puts $message
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        puts stderr "logic: running [file tail $bench] failed\n$output"
        exit 1
    }
    set log [open [file join $work [file rootname [file tail $bench]].log] w]
    puts $log $output
    close $log
    if {![regexp -line "^$figure = (\\d+)\\s*$" $output -> value]} {
        puts stderr "logic: [file tail $bench] printed no $figure\n$output"
        exit 1
    }
    return $value
}

set failures [run_bench $work $rtl [file join $root tb dwa_tb.sv] failures]
set unknown [run_bench $work $rtl [file join $root tb reset_tb.sv] unknown_outputs]

# The balance check around the loop model, converting a 0.8 FS tone
set loop_failures [run_bench $work [list [file join $root model datsam_model.sv] $rtl] [file join $root tb model_tb.sv] failures \
    [list +params=[file join $root tb model_tb.params] +codes=[file join $work model_tb.codes]]]
puts "failures in the sequences: $failures, around the model: $loop_failures"
incr failures $loop_failures
puts "failures = $failures"
puts "unknown_outputs = $unknown"
if {$scratch} {
    file delete -force $work
}
