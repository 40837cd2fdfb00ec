# Figures from the OpenROAD flow's own reports.

namespace eval flowreport {}

proc flowreport::contents {path} {
    if {![file isfile $path]} {
        error "no [file tail $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack of one check (setup or hold) over the given corners, from the per-corner report. Each
# section starts with a line "corner NAME CHECK" and holds report_checks' slack_only table.
proc flowreport::corner_slack {text corners check} {
    set found {}
    set key {}
    set table 0
    foreach line [split $text \n] {
        if {[regexp {^corner (\S+) (\S+)\s*$} $line -> corner kind]} {
            set key [list $corner $kind]
            if {[dict exists $found $key]} {
                error "corner $corner $kind is reported twice"
            }
            dict set found $key {}
            set table 0
        } elseif {$key eq ""} {
            continue
        } elseif {[regexp {^Group\s+Slack\s*$} $line]} {
            set table 1
        } elseif {!$table || [regexp {^-+\s*$} $line]} {
            continue
        } elseif {[string trim $line] eq ""} {
            set table 0
        } elseif {[regexp {^\S.*?\s+(-?\d+(?:\.\d+)?)\s*$} $line -> slack]} {
            dict lappend found $key $slack
        } else {
            error "unreadable slack line in corner [lindex $key 0] [lindex $key 1]: $line"
        }
    }
    set worst {}
    foreach corner $corners {
        set key [list $corner $check]
        if {![dict exists $found $key]} {
            error "no $check section for corner $corner"
        }
        set slacks [dict get $found $key]
        if {[llength $slacks] == 0} {
            error "no $check slack for corner $corner"
        }
        foreach slack $slacks {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# One number from the flow's metrics of a stage (a JSON object of names and values).
proc flowreport::metric {text name} {
    set number {-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?}
    if {![regexp "\"$name\"\\s*:\\s*($number)\\s*\[,\}\]" $text -> value]} {
        error "the metrics give no $name"
    }
    return $value
}

# Violations left after the last pass of the detailed router, from its log.
proc flowreport::route_violations {text} {
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)} $text]
    if {[llength $counts] == 0} {
        error "the detailed-route log gives no count of violations"
    }
    return [lindex $counts end]
}

# Worst setup slack, worst hold slack and routing violations, from the per-corner report, the final
# metrics and the detailed-route log. The worst slack over the corners must agree with the final
# metrics, which the flow takes over the same corners, to the report's three digits.
proc flowreport::figures {corner_report metrics route_log corners} {
    set figures {}
    foreach check {setup hold} {
        set worst [corner_slack $corner_report $corners $check]
        set final [metric $metrics finish__timing__${check}__ws]
        if {abs($worst - $final) > 0.0006} {
            error "worst $check slack $worst ns at the corners against $final ns in the final metrics"
        }
        lappend figures $worst
    }
    lappend figures [route_violations $route_log]
    return $figures
}
