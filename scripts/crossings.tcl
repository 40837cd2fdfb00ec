set config scripts/crossings.toml
set out build/crossings
set benches {ota1 ota2 bias comp phasegen bootsw sample}
set corners {ss_1v14_m40c ff_1v14_85c ss_1v14_85c ff_1v26_m40c ss_1v14_m40c_bcs ff_1v26_85c_wcs}
set parallel 2

# The comparator runs once without mismatch, since every row on its figure is a mismatch row.
set extra [dict create comp {--samples 0}]

file delete -force $out
file mkdir $out

# RUN QUEUE
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set results {}

proc start_next {} {
    global queue running config out extra
    if {[llength $queue] == 0} {
        return
    }
    lassign [lindex $queue 0] bench corner
    set queue [lrange $queue 1 end]
    set folder [file join $out $bench.$corner]
    set options {}
    if {[dict exists $extra $bench]} {
        set options [dict get $extra $bench]
    }
    set command [list signoff sim -j 1 $config $bench --corner $corner --out $folder {*}$options]
    set channel [open |[concat $command {2>@1}] r]
    fconfigure $channel -blocking 0
    set log [open $folder.log w]
    puts $log "\$ [join $command]"
    fileevent $channel readable [list collect $channel $log $bench $corner [clock seconds]]
    incr running
    puts "started $bench at $corner"
}

proc collect {channel log bench corner started} {
    global running results
    if {[gets $channel line] >= 0} {
        puts $log $line
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message options] ? [lindex [dict get $options -errorcode] end] : 0}]
    set seconds [expr {[clock seconds] - $started}]
    puts $log "exit $status after $seconds s"
    close $log
    dict set results $bench.$corner [list $status $seconds]
    puts "finished $bench at $corner: exit $status, $seconds s"
    incr running -1
    start_next
}

for {set k 0} {$k < $parallel} {incr k} {
    start_next
}
while {$running > 0} {
    vwait running
}

# SUMMARY
# Benches with no row print their figures only in their own logs.
set summary [open [file join $out summary.md] w]
foreach bench $benches {
    foreach corner $corners {
        lassign [dict get $results $bench.$corner] status seconds
        puts $summary "## $bench at $corner: exit $status, $seconds s\n"
        set table [file join $out $bench.$corner spec table.md]
        if {[file exists $table]} {
            set handle [open $table]
            puts $summary [read $handle]
            close $handle
        } else {
            puts $summary "no table of rows\n"
        }
    }
}
close $summary
puts "summary in [file join $out summary.md], logs in $out"
