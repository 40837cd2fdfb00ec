#!/usr/bin/env tclsh
# Compiles the cosimulation wrapper around the DWA logic: build/rtl/dwa.vvp for Icarus and
# build/rtl/dwa_cosim.so, the Verilator library that the transistor benches load into d_cosim.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build rtl]
file mkdir $out
set sources [list [file join $root benches dwa_cosim.sv] [file join $root rtl dwa.sv]]

# ICARUS
set target [file join $out dwa.vvp]
file delete -force $target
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

# VERILATOR
# vlnggen names its library after a .v source, so with .sv sources it writes a bare .so; it is renamed.
set work [file join $out verilator]
file delete -force $work
file mkdir $work
set library [file join $out dwa_cosim.so]
file delete -force $library
if {[catch {exec sh -c "cd '$work' && ngspice vlnggen '[join $sources "' '"]'" 2>@1} message]} {
    puts stderr "rtl: vlnggen failed\n$message"
    exit 1
}
if {![file exists [file join $work .so]]} {
    puts stderr "rtl: vlnggen left no library\n$message"
    exit 1
}
file rename [file join $work .so] $library
puts "rtl: $library"
