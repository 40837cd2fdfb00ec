package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts cpu_record.tcl]

# A stat line with 300 ticks of user and 60 of system time, whose command name holds a space and a
# closing parenthesis.
set line {4242 (tcl sh) x) S 1 4242 4242 0 -1 4194304 100 0 0 0 300 60 0 0 20 0 1 0 5000 1000 100}

test stat-1 {fields start after the last parenthesis of the name} -body {
    lassign [cpurecord::stat_fields $line] name fields
    list $name [lindex $fields 0] [lindex $fields 19]
} -result {{tcl sh) x} S 5000}

test stat-2 {user and system ticks add to seconds at 100 a second} -body {
    lassign [cpurecord::stat_fields $line] name fields
    cpurecord::seconds $fields
} -result 3.6

test stat-3 {user and system are not swapped for a neighbouring field} -body {
    set other {1 (ngspice) R 1 1 1 0 -1 0 0 0 0 0 1000 0 7 9 20 0 1 0 5 1 1}
    lassign [cpurecord::stat_fields $other] name fields
    cpurecord::seconds $fields
} -result 10.0

test stat-4 {a line with no command name fails} -body {
    cpurecord::stat_fields {4242 S 1 2 3}
} -returnCodes error -match glob -result {*no command name*}

test stat-5 {a cut line fails} -body {
    cpurecord::stat_fields {4242 (ngspice) R 1 1 1}
} -returnCodes error -match glob -result {*fields after its name*}

test where-1 {a bench run counts under its configuration, bench and corner} -body {
    cpurecord::attribute /p /p/build/signoff/datsam/spec/mod_dc/ss_1v14_m40c/level_0.4
} -result {datsam mod_dc ss_1v14_m40c}

test where-8 {mismatch samples count under their corner} -body {
    cpurecord::attribute /p /p/build/signoff/datsam/spec/comp/ss_1v14_m40c_sample_39
} -result {datsam comp ss_1v14_m40c}

test where-2 {a signoff sim folder counts under its configuration} -body {
    cpurecord::attribute /p /p/build/signoff/datsam.sim.ota1/spec/ota1/tt_1v20_27c
} -result {datsam ota1 tt_1v20_27c}

test where-3 {a run in a fault's copy counts as the fault's} -body {
    cpurecord::attribute /p /var/tmp/signoff-ab12/main/build/signoff/datsam/spec/model/ff_1v26_85c
} -result {fault:datsam model ff_1v26_85c}

test where-4 {drawn-cell checks keep their group} -body {
    cpurecord::attribute /p /p/build/signoff/frontend/cells/frontend
} -result {frontend cells {}}

test where-5 {a folder elsewhere in build keeps its first two names} -body {
    cpurecord::attribute /p /p/build/flow/run
} -result {flow run {}}

test where-7 {the project's root counts apart} -body {
    cpurecord::attribute /p /p
} -result {root {} {}}

test where-6 {a folder outside the project counts as outside} -body {
    cpurecord::attribute /p /home/user
} -result {outside {} {}}

test sum-1 {processes add up by bench, largest first} -body {
    set lines [list \
        [list {1 5} ngspice /p/build/signoff/datsam/spec/comp/tt_1v20_27c 30.0] \
        [list {2 6} ngspice /p/build/signoff/datsam/spec/mod_dc/tt_1v20_27c/level_0 600.0] \
        [list {3 7} ngspice /p/build/signoff/datsam/spec/comp/tt_1v20_27c 45.0] {}]
    cpurecord::sum /p $lines
} -result {{datsam mod_dc tt_1v20_27c 600.0 1} {datsam comp tt_1v20_27c 75.0 2}}

test sum-2 {the same in the other order} -body {
    set lines [list \
        [list {3 7} ngspice /p/build/signoff/datsam/spec/comp/tt_1v20_27c 45.0] \
        [list {1 5} ngspice /p/build/signoff/datsam/spec/comp/tt_1v20_27c 30.0] \
        [list {2 6} ngspice /p/build/signoff/datsam/spec/mod_dc/tt_1v20_27c/level_0 600.0]]
    cpurecord::sum /p $lines
} -result {{datsam mod_dc tt_1v20_27c 600.0 1} {datsam comp tt_1v20_27c 75.0 2}}

test sum-3 {a garbled record line fails} -body {
    cpurecord::sum /p [list {1 5} {ngspice /p/x}]
} -returnCodes error -match glob -result {*garbled*}

test table-1 {a missing record fails} -body {
    cpurecord::table /nonexistent/cpu.record /p
} -returnCodes error -match glob -result {*no record*}

# Runs the watcher for 2.5 s over folder while the busy children already started run, and returns the
# lines of its record.
proc watch_record {folder} {
    set stop [file join $folder stop]
    set record [file join $folder record]
    after 1000
    set watcher [open "|tclsh [file join [file dirname [info script]] .. scripts cpu_record.tcl] watch $folder $stop $record" r]
    after 2500
    close [open $stop w]
    close $watcher
    set handle [open $record]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

test watch-1 {a short watch sees a busy child under its folder} -body {
    set folder [file join [tcltest::temporaryDirectory] cpu_watch]
    file delete -force $folder
    file mkdir [file join $folder build signoff demo spec busy tt]
    exec sh -c "cd [file join $folder build signoff demo spec busy tt] && exec timeout 4 sh -c 'while :; do :; done'" &
    set lines [watch_record $folder]
    file delete -force $folder
    lmap row [cpurecord::sum $folder $lines] {
        expr {[lindex $row 0] eq "demo" ? [list [lrange $row 0 2] [expr {[lindex $row 3] > 1.0}]] : [continue]}
    }
} -result {{{demo busy tt} 1}}

test watch-2 {a child working outside the project counts under the SIGNOFF_DIR it inherited} -body {
    set folder [file join [tcltest::temporaryDirectory] cpu_watch2]
    file delete -force $folder
    file mkdir [file join $folder elsewhere]
    exec env SIGNOFF_DIR=[file join $folder build signoff demo spec flow none] sh -c "cd [file join $folder elsewhere] && exec timeout 4 sh -c 'while :; do :; done'" &
    set lines [watch_record $folder]
    set rows [cpurecord::sum $folder $lines]
    file delete -force $folder
    lmap row $rows { expr {[lindex $row 0] eq "demo" ? [lrange $row 0 2] : [continue]} }
} -result {{demo flow none}}

cleanupTests
