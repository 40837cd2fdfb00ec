# CPU of a signoff run by configuration, bench and corner, sampled from /proc while it runs.
#
# tclsh scripts/cpu_record.tcl watch ROOT STOPFILE RECORD   samples until STOPFILE exists, writes RECORD
# tclsh scripts/cpu_record.tcl table RECORD [ROOT]          prints core-minutes by bench from RECORD

namespace eval cpurecord {
    variable ticks 100.0
}

# PROC READING
# Fields after the command name of /proc/PID/stat; the name sits in parentheses and may hold spaces or
# parentheses itself, so the fields start after the last closing one.
proc cpurecord::stat_fields {line} {
    set close [string last ")" $line]
    set open [string first "(" $line]
    if {$open < 0 || $close < $open} {
        error "cpu: no command name in stat line '$line'"
    }
    set name [string range $line [expr {$open + 1}] [expr {$close - 1}]]
    set fields [regexp -all -inline {\S+} [string range $line [expr {$close + 1}] end]]
    if {[llength $fields] < 13} {
        error "cpu: stat line of $name holds [llength $fields] fields after its name"
    }
    return [list $name $fields]
}

# Seconds of user and system CPU of the process itself, from its stat fields (utime and stime are the
# 14th and 15th fields of the line, the 12th and 13th after the name).
proc cpurecord::seconds {fields} {
    variable ticks
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "cpu: utime '$user' or stime '$system' is not a count of ticks"
    }
    return [expr {($user + $system) / $ticks}]
}

# ATTRIBUTION
# A working folder under ROOT/build/signoff/CONFIG/spec/BENCH/CORNER is that bench's run. signoff plants
# each fault in a copy of the project under /var/tmp/signoff-*, so a run there counts as a fault's, by the
# bench that it reruns. signoff itself and make run in the project's root. Anything else keeps its first
# two folders below build/, or counts as outside.
proc cpurecord::attribute {root cwd} {
    set fault 0
    if {[regexp {^/var/tmp/signoff-[^/]+/[^/]+(/.*)?$} $cwd -> inside]} {
        set fault 1
        set cwd [string cat $root $inside]
    }
    set base [file join $root build signoff]
    if {$cwd eq $root} {
        set where [list root "" ""]
    } elseif {[string first "$base/" "$cwd/"] != 0} {
        set build [file join $root build]
        if {[string first "$build/" "$cwd/"] == 0} {
            set parts [file split [string range $cwd [expr {[string length $build] + 1}] end]]
            set where [list [lindex $parts 0] [join [lrange $parts 1 1] /] ""]
        } else {
            set where [list [expr {$fault ? "copy" : "outside"}] "" ""]
        }
    } else {
        set parts [file split [string range $cwd [expr {[string length $base] + 1}] end]]
        lassign $parts config group bench corner
        set config [lindex [split $config .] 0]
        # mismatch samples run in CORNER_sample_N and count under their corner
        regsub {_sample_\d+$} $corner "" corner
        set where [expr {$group eq "spec" ? [list $config $bench $corner] : [list $config $group ""]}]
    }
    if {$fault} {
        lset where 0 "fault:[lindex $where 0]"
    }
    return $where
}

# WATCH
# Where a process works for a bench: its SIGNOFF_DIR, which signoff hands to every command bench and which
# its children inherit (the OpenROAD flow runs in the flow's own folder), or else its working folder.
proc cpurecord::place {folder} {
    set cwd [file readlink [file join $folder cwd]]
    if {![catch {open [file join $folder environ]} handle]} {
        fconfigure $handle -translation binary
        set environment [split [read $handle] \0]
        close $handle
        set entry [lsearch -inline $environment SIGNOFF_DIR=*]
        if {$entry ne ""} {
            return [file join $cwd [string range $entry 12 end]]
        }
    }
    return $cwd
}

# Every process below the watcher's parent (the shell that starts the configurations), and any other that
# works in the project or in a fault's copy of it, is sampled once a second.
proc cpurecord::watch {root stopfile record} {
    set top [lindex [cpurecord::stat_fields [cpurecord::text_of /proc/[pid]/stat]] 1 1]
    set seen [dict create]
    set family [dict create $top 1]
    while {![file exists $stopfile]} {
        set processes [dict create]
        foreach folder [glob -nocomplain -directory /proc -types d {[0-9]*}] {
            if {![catch {cpurecord::stat_fields [cpurecord::text_of [file join $folder stat]]} parsed]} {
                dict set processes [file tail $folder] $parsed
            }
        }
        # parents are older than their children, so a few passes find every descendant
        for {set pass 0} {$pass < 4} {incr pass} {
            dict for {pid parsed} $processes {
                if {[dict exists $family [lindex $parsed 1 1]]} {
                    dict set family $pid 1
                }
            }
        }
        dict for {pid parsed} $processes {
            lassign $parsed name fields
            if {[catch {cpurecord::place [file join /proc $pid]} where]} {
                continue
            }
            if {![dict exists $family $pid] && [string first $root $where] != 0
                && ![string match /var/tmp/signoff-* $where]} {
                continue
            }
            # a pid that is reused keeps the new process apart by its start time
            dict set seen "$pid [lindex $fields 19]" [list $name $where [cpurecord::seconds $fields]]
        }
        after 1000
    }
    set handle [open $record w]
    dict for {key entry} $seen {
        lassign $entry name where seconds
        puts $handle [list $key $name $where $seconds]
    }
    close $handle
}

proc cpurecord::text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# TABLE
# Sums the record's processes by {config bench corner}; returns a sorted list of {config bench corner
# seconds processes}.
proc cpurecord::sum {root lines} {
    set totals [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "cpu: garbled record line '$line'"
        }
        lassign $line key name cwd seconds
        set where [cpurecord::attribute $root $cwd]
        dict update totals $where entry {
            if {![info exists entry]} {
                set entry {0.0 0}
            }
            lassign $entry sum count
            set entry [list [expr {$sum + $seconds}] [expr {$count + 1}]]
        }
    }
    set rows {}
    dict for {where entry} $totals {
        lappend rows [concat $where $entry]
    }
    return [lsort -index 3 -real -decreasing $rows]
}

proc cpurecord::table {record root} {
    if {![file exists $record]} {
        error "cpu: no record $record"
    }
    set lines [split [cpurecord::text_of $record] \n]
    if {[llength [lsearch -all -inline -not $lines ""]] == 0} {
        error "cpu: record $record is empty"
    }
    set rows [cpurecord::sum $root $lines]
    set total 0.0
    puts [format "%-10s %-22s %-14s %9s %6s" config bench corner core-min runs]
    foreach row $rows {
        lassign $row config bench corner seconds count
        puts [format "%-10s %-22s %-14s %9.1f %6d" $config $bench $corner [expr {$seconds / 60.0}] $count]
        set total [expr {$total + $seconds}]
    }
    puts [format "total sampled: %.1f core-min; each process's last second before it ended is not seen" [expr {$total / 60.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        watch {
            if {[llength $argv] != 4} {
                puts stderr "cpu: watch ROOT STOPFILE RECORD"
                exit 1
            }
            cpurecord::watch [file normalize [lindex $argv 1]] [lindex $argv 2] [lindex $argv 3]
        }
        table {
            if {[llength $argv] ni {2 3}} {
                puts stderr "cpu: table RECORD \[ROOT\]"
                exit 1
            }
            # the root of the project that was recorded, this one unless given
            set root [file normalize [expr {[llength $argv] == 3 ? [lindex $argv 2] : [file join [file dirname [info script]] ..]}]]
            if {[catch {cpurecord::table [lindex $argv 1] $root} message]} {
                puts stderr $message
                exit 1
            }
        }
        default {
            puts stderr "cpu: watch ROOT STOPFILE RECORD, or table RECORD \[ROOT\]"
            exit 1
        }
    }
}
