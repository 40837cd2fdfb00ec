# Runs every tests/*.test file in its own tclsh and sums the counts.
# A failing case listed in tests/misses is printed but does not fail the run.

set folder [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $folder misses]]} {
    set handle [open [file join $folder misses]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([\w.-]+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed 0
set broken 0
foreach file [lsort [glob -directory $folder *.test]] {
    catch {exec tclsh $file 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary, so it counts as failed\n$output"
        incr broken
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, which counts as failed"
        incr broken
    }
    incr passed $pass
    set names [lsort -unique [lmap {line name} [regexp -all -inline {==== (\S+) [^\n]*FAILED} $output] {set name}]]
    foreach name $names {
        if {$name in $misses} {
            puts "listed miss: $name"
            incr missed
        } else {
            puts "[file tail $file]: $name FAILED"
            incr failed
        }
    }
    if {$fail > 0 && $failed + $missed == 0} {
        puts "[file tail $file]: $fail failed without a name"
        incr broken
    }
}
incr failed $broken
puts "$passed passed, $failed failed"
if {$missed} {
    puts "($missed listed misses)"
}
exit [expr {$failed > 0}]
