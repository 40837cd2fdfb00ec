#!/usr/bin/env tclsh
# Writes build/xschem/CELL.spice for every leaf cell in xschem/.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out
file mkdir [file join $env(HOME) .xschem]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file exists $rcfile]} {
    puts stderr "netlist: no xschemrc at $rcfile"
    exit 1
}

set cells [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]]
if {[llength $cells] == 0} {
    puts stderr "netlist: no schematics in xschem/"
    exit 1
}

set failed 0
foreach schematic $cells {
    set cell [file rootname [file tail $schematic]]
    set target [file join $out $cell.spice]
    file delete -force $target
    # Each run gets its own undo store, because parallel runs otherwise collide.
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $out -N $cell.spice $schematic 2>@1
    } message]
    if {![file exists $target] || ![regexp -line "^\\.subckt $cell " [read [set f [open $target]]][close $f]]} {
        puts stderr "netlist: $cell gave no subcircuit\n$message"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed > 0}]
