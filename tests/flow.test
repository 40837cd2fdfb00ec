package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. flow reports.tcl]

# A per-corner report as the flow's corner step writes it, with the given slacks.
proc corners {slow_setup slow_hold fast_setup fast_hold} {
    set text {}
    foreach {corner check slacks} [list slow setup $slow_setup slow hold $slow_hold \
            fast setup $fast_setup fast hold $fast_hold] {
        append text "corner $corner $check\n"
        append text "Group                                   Slack\n"
        append text "---------------------------------------------\n"
        foreach {group slack} $slacks {
            append text [format "%-40s%7s\n" $group $slack]
        }
        append text \n
    }
    return $text
}

test corner-1 {the worst setup slack is at the slow corner} -body {
    set text [corners {{path delay} 4.567 phi2 36.120} {phi2 0.463} {{path delay} 5.440 phi2 38.364} {phi2 0.157}]
    flowreport::corner_slack $text {slow fast} setup
} -result 4.567

test corner-2 {the worst hold slack is at the fast corner} -body {
    set text [corners {{path delay} 4.567 phi2 36.120} {phi2 0.463} {{path delay} 5.440 phi2 38.364} {phi2 0.157}]
    flowreport::corner_slack $text {slow fast} hold
} -result 0.157

test corner-3 {the worst is found whichever corner comes first} -body {
    set text [corners {phi2 0.900} {phi2 0.120} {phi2 0.800} {phi2 0.300}]
    list [flowreport::corner_slack $text {slow fast} setup] [flowreport::corner_slack $text {fast slow} hold]
} -result {0.800 0.120}

test corner-4 {a negative slack is the worst} -body {
    set text [corners {phi2 12.500} {phi2 -0.034} {phi2 14.000} {phi2 0.050}]
    flowreport::corner_slack $text {slow fast} hold
} -result -0.034

test corner-5 {a missing corner fails} -body {
    set text [corners {phi2 1.000} {phi2 0.100} {phi2 2.000} {phi2 0.200}]
    set text [string range $text 0 [string first "corner fast" $text]-1]
    flowreport::corner_slack $text {slow fast} setup
} -returnCodes error -result {no setup section for corner fast}

test corner-6 {a corner without paths fails} -body {
    set text "corner slow setup\nNo paths found.\n\ncorner fast setup\nGroup Slack\n---\nphi2 3.000\n"
    flowreport::corner_slack $text {slow fast} setup
} -returnCodes error -result {no setup slack for corner slow}

test corner-7 {a garbled slack line fails} -body {
    set text [corners {phi2 1.000} {phi2 0.100} {phi2 INF} {phi2 0.200}]
    flowreport::corner_slack $text {slow fast} setup
} -returnCodes error -match glob -result {unreadable slack line in corner fast setup*}

test corner-8 {an empty report fails} -body {
    flowreport::corner_slack {} {slow fast} setup
} -returnCodes error -result {no setup section for corner slow}

test metric-1 {a slack is read from the final metrics} -body {
    set text "{\n    \"finish__timing__setup__ws\": 4.56713,\n    \"finish__timing__hold__ws\": -1.5e-02\n}"
    list [flowreport::metric $text finish__timing__setup__ws] [flowreport::metric $text finish__timing__hold__ws]
} -result {4.56713 -1.5e-02}

test metric-2 {a missing metric fails} -body {
    flowreport::metric "{\"finish__timing__setup__tns\": 0}" finish__timing__setup__ws
} -returnCodes error -result {the metrics give no finish__timing__setup__ws}

test metric-3 {a metric that is not a number fails} -body {
    flowreport::metric "{\"finish__timing__hold__ws\": \"N/A\"}" finish__timing__hold__ws
} -returnCodes error -result {the metrics give no finish__timing__hold__ws}

test route-1 {the last pass of the detailed router gives the count} -body {
    set text "\[INFO DRT-0199\]   Number of violations = 45.\n    Completing 100% with 3 violations.\n"
    append text "\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
    flowreport::route_violations $text
} -result 0

test route-2 {violations left after routing are reported} -body {
    flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 7.\n"
} -result 7

test route-3 {a log without the count fails} -body {
    flowreport::route_violations "\[INFO DRT-0195\] Start detail routing.\n"
} -returnCodes error -result {the detailed-route log gives no count of violations}

test figures-1 {setup, hold and violations from the three reports} -body {
    set report [corners {{path delay} 4.567 phi2 36.120} {phi2 0.463} {{path delay} 5.440 phi2 38.364} {phi2 0.157}]
    set metrics "{\"finish__timing__setup__ws\": 4.56713, \"finish__timing__hold__ws\": 0.156774}"
    flowreport::figures $report $metrics "\[INFO DRT-0199\]   Number of violations = 0." {slow fast}
} -result {4.567 0.157 0}

test figures-2 {corners that disagree with the final metrics fail} -body {
    set report [corners {phi2 36.120} {phi2 0.463} {phi2 38.364} {phi2 0.157}]
    set metrics "{\"finish__timing__setup__ws\": 4.56713, \"finish__timing__hold__ws\": 0.156774}"
    flowreport::figures $report $metrics "\[INFO DRT-0199\]   Number of violations = 0." {slow fast}
} -returnCodes error -result {worst setup slack 36.120 ns at the corners against 4.56713 ns in the final metrics}

test contents-1 {a missing report fails} -body {
    flowreport::contents [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -result {no no_such_report.rpt}

cleanupTests
