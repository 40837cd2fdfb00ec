package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts datasheet.tcl]

proc plain_sections {text} {
    lmap section [toml::parse $text test.toml] {
        lassign $section kind name entries
        list $kind $name [datasheet::plain [list table $entries]]
    }
}

# TOML READER
test toml-1 {keys, headers, strings, numbers and booleans} -body {
    plain_sections {kind = "models"  # trailing comment

[models]
text = "tab\tquote\" \u00b5"
path = 'C:\raw'

[[spec]]
name = "a"
min = -40
max = 1_000
scale = 2.5e-3
stretch = true
}
} -result [list {root {} {kind models}} [list table models [list text "tab\tquote\" \u00b5" path {C:\raw}]] \
    {array spec {name a min -40 max 1000 scale 0.0025 stretch 1}}]

test toml-2 {arrays over several lines with comments, and inline tables} -body {
    plain_sections {corners = [
    "tt_1v20_27c",  # typical
    "ss_1v14_m40c",
]
at = {vdd = 1.14, temp = [85, -40]}
empty = {}
}
} -result {{root {} {corners {tt_1v20_27c ss_1v14_m40c} at {vdd 1.14 temp {85 -40}} empty {}}}}

test config-1 {every configuration read, locked rows first, and every row has a source} -body {
    lmap file {signoff/datsam.toml signoff/frontend.toml signoff/int2core.toml} {
        set config [datasheet::read_config $file]
        set runs {}
        foreach row [dict get $config rows] {
            datasheet::source $row
            if {[dict get $row file] ne [lindex $runs end]} {
                lappend runs [dict get $row file]
            }
        }
        list $runs [dict get $config corners]
    }
} -result {{{signoff/datsam.limits.toml signoff/datsam.toml} {tt_1v20_27c ss_1v14_m40c ff_1v26_85c}} {signoff/frontend.limits.toml {tt_1v20_27c ss_1v14_m40c ff_1v26_85c}} {signoff/int2core.toml {tt_1v20_27c ss_1v14_m40c ff_1v26_85c}}}

foreach {name text message} {
    dotted "a.b = 1" "test.toml:1: expected = after a"
    date "day = 2026-12-21" "test.toml:1: cannot read the value '2026-12-21'"
    leading "n = 007" "test.toml:1: cannot read the value '007'"
    multiline "a = 1\ns = \"\"\"x\"\"\"" "test.toml:2: multi-line strings are not read"
    unterminated "s = \"open" "test.toml:1: unterminated string"
    twice "a = 1\na = 2" "test.toml:2: key a appears twice"
    table "\[x\]\n\[x\]" "test.toml:2: table \[x\] appears twice"
    after "a = 1 2" "test.toml:1: unexpected '2' after a value"
    inline "a = {b = 1,\nc = 2}" "test.toml:1: expected a bare key"
} {
    test toml-fails-$name "the reader refuses $name" -body [list toml::parse $text test.toml] \
        -returnCodes error -result $message
}

# FORMATTING
test number-1 {four significant digits without trailing zeros} -body {
    lmap value {637.7 81.23089 0.12 1.1681 0 0.0 250.36 12345.6 3.1e-05 -0.034} {datasheet::number $value}
} -result {637.7 81.23 0.12 1.168 0 0 250.4 12346 3.1e-05 -0.034}

test limit-1 {one-sided, two-sided and stretch limits} -body {
    list [datasheet::limit {unit dB min 66 stretch 0}] \
        [datasheet::limit {unit "% of full scale" max 0.5 stretch 0}] \
        [datasheet::limit {unit mV min 150 max 400 stretch 0}] \
        [datasheet::limit {unit "" max 0 stretch 0}] \
        [datasheet::limit {unit ns max 30 stretch 1}]
} -result {{at least 66 dB} {at most 0.5 % of full scale} {150 to 400 mV} {at most 0} {at most 30 ns (stretch)}}

test cell-1 {the worst value at a corner, with its setting} -body {
    set found {{637.7 tt {}} {585.6 tt {{vdd 1.14}}} {694.3 ss {}}}
    list [datasheet::cell {min 400} $found tt] [datasheet::cell {max 700} $found tt] \
        [datasheet::cell {min 400} $found ss] [datasheet::cell {min 400} $found ff]
} -result {{585.6 (1.14 V)} 637.7 694.3 {}}

test cell-2 {a range row shows both ends} -body {
    set found {{244.91 tt {}} {251.3 tt {}} {309.4 ff {{temp 85}}} {184.8 ss {{vdd 1.14}}} {190 ss {{vdd 1.26}}}}
    lmap corner {tt ff ss} {datasheet::cell {min 150 max 400} $found $corner}
} -result {{244.9 to 251.3} {309.4 (85 C)} {184.8 (1.14 V) to 190 (1.26 V)}}

test status-1 {met, missed and stretch} -body {
    list [datasheet::status {min 66 stretch 0} {{69.9 tt {}}}] [datasheet::status {min 70 stretch 1} {{69.9 tt {}}}] \
        [datasheet::status {max 40 stretch 0} {{24 tt {}} {41 ss {}}}] [datasheet::status {max 40 stretch 0} {}]
} -result {met {missed (stretch)} missed {not measured}}

test source-1 {a bench without a source is an error} -body {
    datasheet::source {file signoff/datsam.toml name extra bench newbench}
} -returnCodes error -result {signoff/datsam.toml: row extra takes its figure from bench newbench, which has no source in scripts/datasheet.tcl}

# VALUES
set config [dict create file signoff/datsam.toml corners {tt_1v20_27c ss_1v14_m40c} rows {
    {name comp_offset unit mV} {name ota2_swing_fast_low unit {mV differential}} {name dwa_balance unit {}}
}]

test values-1 {quoted wheres, settings and CRLF lines} -body {
    set file [makeFile {} values.csv]
    set handle [open $file w]
    fconfigure $handle -translation binary
    puts -nonewline $handle "row,where,value,unit,netlist\r\ncomp_offset,\"ss_1v14_m40c, sigma of 40 samples\",5.43,mV,schematic\r\n"
    puts -nonewline $handle "ota2_swing_fast_low,tt_1v20_27c vdd=1.14,585.6,mV differential,schematic\r\ndwa_balance,tt_1v20_27c,0.0,,configured\r\n"
    close $handle
    datasheet::read_values $file $config
} -result {comp_offset {{5.43 ss_1v14_m40c {}}} ota2_swing_fast_low {{585.6 tt_1v20_27c {{vdd 1.14}}}} dwa_balance {{0.0 tt_1v20_27c {}}}}

foreach {name line message} {
    unknown "sndr,tt_1v20_27c,69.9,dB,schematic" "row sndr is in no \[\[spec\]\] of signoff/datsam.toml"
    fields "dwa_balance,tt_1v20_27c,0" "expected 5 fields, found 3"
    quote "comp_offset,\"tt_1v20_27c, sigma,5,mV,schematic" "unterminated quote"
    number "dwa_balance,tt_1v20_27c,inf,,configured" "inf is not a finite number"
    corner "dwa_balance,ff_1v26_85c,0,,configured" "ff_1v26_85c is no \[\[corner\]\] of signoff/datsam.toml"
    unit "comp_offset,tt_1v20_27c,5,V,schematic" "row comp_offset is in 'V' here and in 'mV' in its \[\[spec\]\]"
} {
    test values-fails-$name "a csv line is refused: $name" -body {
        set file [makeFile "row,where,value,unit,netlist\n$line" values.csv]
        list [catch {datasheet::read_values $file $config} message] [string map [list $file values.csv] $message]
    } -result [list 1 "values.csv:2: $message"]
}

# WRITING THE PAGE
# The table goes between the markers, whether the space there is empty or holds an older table, and the
# rest of the page stays.
test main-1 {an empty space and a filled one between the markers} -body {
    set values [makeFile "row,where,value,unit,netlist\ndwa_balance,tt_1v20_27c,0.0,,configured\n" main_values.csv]
    set front [makeFile "row,where,value,unit,netlist\n" main_front.csv]
    set sheet [makeFile "Intro\n<!-- rows begin -->\n<!-- rows end -->\nTail\n" main_sheet.md]
    set counts {}
    foreach pass {1 2} {
        datasheet::main [list --run "run $pass" --datsam $values --frontend $front --int2core $front --out $sheet]
        set handle [open $sheet]
        set text [read $handle]
        close $handle
        lappend counts [regexp -all {Generated by} $text] [regexp -all {run 1} $text] [regexp -all {run 2} $text]
    }
    list $counts [string match "Intro\n<!-- rows begin -->\nGenerated by*<!-- rows end -->\nTail\n" $text]
} -result {{1 1 0 1 0 1} 1}

cleanupTests
