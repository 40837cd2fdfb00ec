#!/usr/bin/env tclsh
# Compiles the cosimulation wrapper around the DWA logic into build/rtl/dwa.vvp.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build rtl]
file mkdir $out
set target [file join $out dwa.vvp]
file delete -force $target

set sources [list [file join $root benches dwa_cosim.sv] [file join $root rtl dwa.sv]]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s dwa_cosim -o $target {*}$sources 2>@1} message]} {
    puts stderr "rtl: iverilog failed\n$message"
    exit 1
}
if {$message ne ""} {
    puts $message
}
if {![file exists $target]} {
    puts stderr "rtl: no $target"
    exit 1
}
puts "rtl: $target"
