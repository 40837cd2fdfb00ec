package require csv

# TOML READER
# Reads the forms the signoff configurations use: bare keys, [table] and [[array]] headers, basic and
# literal strings, decimal numbers, booleans, arrays and inline tables. Anything else is an error rather
# than a guess, so that a new form in a configuration is noticed here first.
namespace eval toml {
    variable text
    variable pos
    variable path
}

proc toml::read_file {file} {
    set handle [open $file r]
    fconfigure $handle -encoding utf-8
    set content [read $handle]
    close $handle
    return [parse $content $file]
}

# A list of sections, each {root|table|array NAME ENTRIES}, in file order.
proc toml::parse {content name} {
    variable text [string map {\r\n \n} $content]
    variable pos 0
    variable path $name
    return [document]
}

proc toml::fail {message} {
    variable text
    variable pos
    variable path
    set line [expr {[regexp -all \n [string range $text 0 [expr {$pos - 1}]]] + 1}]
    error "$path:$line: $message"
}

proc toml::here {} {
    variable text
    variable pos
    return [string index $text $pos]
}

proc toml::skip_space {} {
    variable text
    variable pos
    while {[string index $text $pos] in {" " "\t"}} {
        incr pos
    }
}

# Blanks, newlines and comments, as allowed between the items of an array.
proc toml::skip_blank {} {
    variable text
    variable pos
    while {$pos < [string length $text]} {
        set char [string index $text $pos]
        if {$char in {" " "\t" "\n"}} {
            incr pos
        } elseif {$char eq "#"} {
            skip_comment
        } else {
            break
        }
    }
}

proc toml::skip_comment {} {
    variable text
    variable pos
    set end [string first \n $text $pos]
    set pos [expr {$end < 0 ? [string length $text] : $end}]
}

proc toml::end_of_line {} {
    variable text
    variable pos
    skip_space
    if {[here] eq "#"} {
        skip_comment
    }
    if {$pos >= [string length $text]} {
        return
    }
    if {[here] ne "\n"} {
        fail "unexpected '[string range $text $pos [expr {$pos + 15}]]' after a value"
    }
    incr pos
}

proc toml::key {} {
    variable text
    variable pos
    if {![regexp -start $pos {\A[A-Za-z0-9_-]+} $text name]} {
        fail "expected a bare key"
    }
    incr pos [string length $name]
    return $name
}

# One "key = value", for a line and for an inline table alike.
proc toml::pair {} {
    variable pos
    set name [key]
    skip_space
    if {[here] ne "="} {
        fail "expected = after $name"
    }
    incr pos
    skip_space
    return [list $name [value]]
}

proc toml::document {} {
    variable text
    variable pos
    set sections [list [list root "" {}]]
    set tables {}
    while 1 {
        skip_blank
        if {$pos >= [string length $text]} {
            break
        }
        if {[string range $text $pos [expr {$pos + 1}]] eq "\[\["} {
            incr pos 2
            skip_space
            set name [key]
            skip_space
            if {[string range $text $pos [expr {$pos + 1}]] ne "\]\]"} {
                fail "expected \]\] after \[\[$name"
            }
            incr pos 2
            lappend sections [list array $name {}]
        } elseif {[here] eq "\["} {
            incr pos
            skip_space
            set name [key]
            skip_space
            if {[here] ne "\]"} {
                fail "expected \] after \[$name"
            }
            incr pos
            if {$name in $tables} {
                fail "table \[$name\] appears twice"
            }
            lappend tables $name
            lappend sections [list table $name {}]
        } else {
            lassign [pair] name value
            lassign [lindex $sections end] kind section entries
            if {[dict exists $entries $name]} {
                fail "key $name appears twice"
            }
            dict set entries $name $value
            lset sections end [list $kind $section $entries]
        }
        end_of_line
    }
    return $sections
}

# A value is a pair: its type (string, number, bool, array, table) and its content.
proc toml::value {} {
    variable text
    variable pos
    switch -- [here] {
        "\"" {
            return [list string [basic_string]]
        }
        "'" {
            set end [string first ' $text [expr {$pos + 1}]]
            set content [string range $text [expr {$pos + 1}] [expr {$end - 1}]]
            if {$end < 0 || [string first \n $content] >= 0 || [string index $text [expr {$pos + 1}]] eq "'"} {
                fail "unterminated or multi-line literal string"
            }
            set pos [expr {$end + 1}]
            return [list string $content]
        }
        "\[" {
            return [list array [array_items]]
        }
        "\{" {
            return [list table [inline_table]]
        }
    }
    if {[regexp -start $pos {\A(true|false)(?![A-Za-z0-9_-])} $text word]} {
        incr pos [string length $word]
        return [list bool [expr {$word eq "true"}]]
    }
    if {[regexp -start $pos {\A[+-]?(0|[1-9](_?[0-9])*)(\.[0-9](_?[0-9])*)?([eE][+-]?[0-9](_?[0-9])*)?(?![A-Za-z0-9_.:+-])} $text word]} {
        incr pos [string length $word]
        set word [string map {_ ""} $word]
        return [list number [scan $word [expr {[regexp {[.eE]} $word] ? "%g" : "%d"}]]]
    }
    fail "cannot read the value '[string range $text $pos [expr {$pos + 15}]]'"
}

proc toml::basic_string {} {
    variable text
    variable pos
    if {[string range $text $pos [expr {$pos + 2}]] eq "\"\"\""} {
        fail "multi-line strings are not read"
    }
    incr pos
    set content ""
    while 1 {
        set char [string index $text $pos]
        if {$char eq "" || $char eq "\n"} {
            fail "unterminated string"
        }
        incr pos
        if {$char eq "\""} {
            return $content
        }
        if {$char ne "\\"} {
            append content $char
            continue
        }
        set escape [string index $text $pos]
        incr pos
        switch -- $escape {
            b {append content \b}
            t {append content \t}
            n {append content \n}
            f {append content \f}
            r {append content \r}
            "\"" {append content "\""}
            "\\" {append content "\\"}
            u - U {
                set digits [expr {$escape eq "u" ? 4 : 8}]
                set hex [string range $text $pos [expr {$pos + $digits - 1}]]
                if {![regexp "^\[0-9A-Fa-f\]{$digits}\$" $hex]} {
                    fail "bad \\$escape escape"
                }
                append content [format %c [scan $hex %x]]
                incr pos $digits
            }
            default {
                fail "unknown escape \\$escape"
            }
        }
    }
}

proc toml::array_items {} {
    variable pos
    incr pos
    set items {}
    while 1 {
        skip_blank
        if {[here] eq "\]"} {
            incr pos
            return $items
        }
        lappend items [value]
        skip_blank
        if {[here] eq ","} {
            incr pos
        } elseif {[here] ne "\]"} {
            fail "expected , or \] in an array"
        }
    }
}

proc toml::inline_table {} {
    variable pos
    incr pos
    set entries {}
    skip_space
    if {[here] eq "\}"} {
        incr pos
        return $entries
    }
    while 1 {
        skip_space
        lassign [pair] name value
        if {[dict exists $entries $name]} {
            fail "key $name appears twice"
        }
        dict set entries $name $value
        skip_space
        if {[here] eq "\}"} {
            incr pos
            return $entries
        }
        if {[here] ne ","} {
            fail "expected , or \} in an inline table"
        }
        incr pos
    }
}

# SPEC ROWS
namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Where each bench's figures come from, by the bench that a row's figure names.
    variable sources {
        model       "model"
        ota1        "extracted"
        ota2        "extracted"
        noise       "extracted"
        int1_settle "extracted"
        mod_dc      "extracted cores in the whole loop"
        int2_settle "extracted"
        comp        "schematic"
        comp_low    "schematic"
        bias        "schematic"
        sample      "schematic"
        phasegen    "schematic"
        bootsw      "schematic"
        unit_match  "schematic"
        logic       "RTL in Icarus"
        flow        "OpenROAD flow"
    }

    variable fields {
        name string figure string cell string min number max number unit string about string reason string
        stretch bool corners array samples number statistic string at table out_of_reach array
    }
}

proc datasheet::plain {tagged} {
    lassign $tagged type content
    switch -- $type {
        array {
            return [lmap item $content {plain $item}]
        }
        table {
            return [dict map {name item} $content {plain $item}]
        }
        default {
            return $content
        }
    }
}

proc datasheet::spec_row {entries file} {
    variable fields
    set row [dict create file $file unit "" stretch 0 corners {} at {} samples 0 statistic worst]
    foreach {name tagged} $entries {
        if {![dict exists $fields $name]} {
            error "$file: \[\[spec\]\] key $name is not known to the datasheet"
        }
        if {[lindex $tagged 0] ne [dict get $fields $name]} {
            error "$file: \[\[spec\]\] key $name should be of type [dict get $fields $name], not [lindex $tagged 0]"
        }
        if {$name in {corners out_of_reach} && [lsearch -exact -not -index 0 [lindex $tagged 1] string] >= 0} {
            error "$file: \[\[spec\]\] key $name should hold strings only"
        }
        if {$name eq "at"} {
            foreach {setting item} [lindex $tagged 1] {
                lassign $item type content
                if {!($type eq "number" || ($type eq "array" && [lsearch -exact -not -index 0 $content number] < 0))} {
                    error "$file: at.$setting should be a number or an array of numbers"
                }
            }
        }
        dict set row $name [plain $tagged]
    }
    foreach name {name figure} {
        if {![dict exists $row $name]} {
            error "$file: a \[\[spec\]\] row has no $name"
        }
    }
    set label [dict get $row name]
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$file: row $label has neither min nor max"
    }
    if {[dict get $row samples] != int([dict get $row samples])} {
        error "$file: row $label takes a whole number of samples"
    }
    if {![regexp {^(.+)\.[^.]+$} [dict get $row figure] -> bench]} {
        error "$file: row $label writes its figure as [dict get $row figure], not BENCH.NAME"
    }
    dict set row bench $bench
    return $row
}

# A configuration: its locked file (from include) first, then its own rows.
proc datasheet::read_config {file} {
    variable root
    set files {}
    set sections [toml::read_file [file join $root $file]]
    lassign [lindex $sections 0] kind name entries
    if {[dict exists $entries include]} {
        set included [dict get $entries include]
        if {[lindex $included 0] ne "string"} {
            error "$file: include should be a string"
        }
        set locked [lindex $included 1]
        lappend files $locked [toml::read_file [file join $root $locked]]
    }
    lappend files $file $sections

    set rows {}
    set corners {}
    foreach {path sections} $files {
        foreach section $sections {
            lassign $section kind name entries
            if {$kind ne "array"} {
                continue
            }
            if {$name eq "spec"} {
                set row [spec_row $entries $path]
                if {[dict get $row name] in [lmap other $rows {dict get $other name}]} {
                    error "$path: row [dict get $row name] is defined twice"
                }
                lappend rows $row
            } elseif {$name eq "corner"} {
                if {![dict exists $entries name]} {
                    error "$path: a \[\[corner\]\] has no name"
                }
                lappend corners [lindex [dict get $entries name] 1]
            }
        }
    }
    return [dict create name [file rootname [file tail $file]] file $file files [dict keys $files] rows $rows corners $corners]
}

# VALUES
# Python's csv module quotes a field only when it holds a comma or a quote, which a row's
# where does for its statistic ("tt_1v20_27c, sigma of 40 samples").
proc datasheet::read_values {file config} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set handle [open $file r]
    fconfigure $handle -encoding utf-8
    set lines [split [string map {\r\n \n} [read $handle]] \n]
    close $handle
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$file:1: expected the header row,where,value,unit,netlist"
    }

    set rows {}
    foreach row [dict get $config rows] {
        dict set rows [dict get $row name] $row
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![csv::iscomplete $line]} {
            error "$file:$number: unterminated quote"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$file:$number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields name where value unit netlist
        if {![dict exists $rows $name]} {
            error "$file:$number: row $name is in no \[\[spec\]\] of [dict get $config file]"
        }
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            error "$file:$number: $value is not a finite number"
        }
        if {$unit ne [dict get $rows $name unit]} {
            error "$file:$number: row $name is in '$unit' here and in '[dict get $rows $name unit]' in its \[\[spec\]\]"
        }
        if {![regexp {^(\S+)((?: [A-Za-z_]\w*=\S+)*)(?: sample \d+)?(?:, \S+ of \d+ samples)?$} $where -> corner settings]} {
            error "$file:$number: cannot read the where '$where'"
        }
        if {$corner ni [dict get $config corners]} {
            error "$file:$number: $corner is no \[\[corner\]\] of [dict get $config file]"
        }
        set settings [lmap setting [string trim $settings] {split $setting =}]
        dict lappend values $name [list [scan $value %g] $corner $settings]
    }
    return $values
}

# FORMATTING
proc datasheet::number {value {digits 4}} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    if {$magnitude < -3 || $magnitude >= 6} {
        return [format %.${digits}g $value]
    }
    set text [format %.[expr {max(0, $digits - 1 - $magnitude)}]f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc datasheet::limit {row} {
    set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[number [dict get $row min] 6] to [number [dict get $row max] 6]$unit"
    } elseif {[dict exists $row min]} {
        set text "at least [number [dict get $row min] 6]$unit"
    } else {
        set text "at most [number [dict get $row max] 6]$unit"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc datasheet::setting {pair} {
    lassign $pair name value
    switch -- $name {
        vdd {return "$value V"}
        temp {return "$value C"}
        default {return "$name $value"}
    }
}

proc datasheet::shown {text settings} {
    if {[llength $settings]} {
        append text " ([join [lmap pair $settings {setting $pair}] {, }])"
    }
    return $text
}

# The worst value at one corner: the least for a min row, the greatest for a max row, both for a range.
proc datasheet::cell {row found corner} {
    set here [lsort -real -index 0 [lsearch -all -inline -index 1 $found $corner]]
    if {![llength $here]} {
        return ""
    }
    lassign [lindex $here 0] least - least_settings
    lassign [lindex $here end] greatest - greatest_settings
    if {![dict exists $row max] || ([dict exists $row min] && $least == $greatest)} {
        return [shown [number $least] $least_settings]
    }
    if {![dict exists $row min]} {
        return [shown [number $greatest] $greatest_settings]
    }
    if {$least_settings eq $greatest_settings} {
        return [shown "[number $least] to [number $greatest]" $least_settings]
    }
    return "[shown [number $least] $least_settings] to [shown [number $greatest] $greatest_settings]"
}

proc datasheet::status {row found} {
    if {![llength $found]} {
        return "not measured"
    }
    foreach item $found {
        set value [lindex $item 0]
        if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
            return [expr {[dict get $row stretch] ? "missed (stretch)" : "missed"}]
        }
    }
    return met
}

proc datasheet::figure {row} {
    set text [dict get $row figure]
    if {[dict get $row statistic] ne "worst"} {
        append text ", [dict get $row statistic] of [dict get $row samples] samples"
    }
    return $text
}

proc datasheet::source {row} {
    variable sources
    set bench [dict get $row bench]
    if {![dict exists $sources $bench]} {
        error "[dict get $row file]: row [dict get $row name] takes its figure from bench $bench, which has no source in scripts/datasheet.tcl"
    }
    return [dict get $sources $bench]
}

proc datasheet::table_line {cells} {
    return "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
}

proc datasheet::page {run configs} {
    set corners {}
    foreach config $configs {
        foreach corner [dict get $config corners] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set files {}
    set tables {}
    foreach config $configs {
        lappend files {*}[dict get $config files]
        # A run's values are named from its root, wherever its clone lay.
        lappend tables [regsub {^.*/(build/signoff/)} [dict get $config values] {\1}]
    }

    set lines {}
    lappend lines "Generated by scripts/datasheet.tcl (make datasheet) from the \[\[spec\]\] rows of [join $files {, }] and the values in [join $tables { and }]. Do not edit."
    lappend lines ""
    set columns [list Row Figure Limit {*}$corners Status Source]
    lappend lines [table_line $columns]
    lappend lines "|[string repeat ---| [llength $columns]]"
    foreach config $configs {
        set file ""
        foreach row [dict get $config rows] {
            if {[dict get $row file] ne $file} {
                set file [dict get $row file]
                set kind [expr {$file eq [dict get $config file] ? "project rows" : "locked rows"}]
                set heading "**[dict get $config name], $kind ($file)**"
                lappend lines [table_line [list $heading {*}[lrepeat [expr {[llength $columns] - 1}] ""]]]
            }
            set found [expr {[dict exists $config found [dict get $row name]] ? [dict get $config found [dict get $row name]] : {}}]
            set cells [list [dict get $row name] [figure $row] [limit $row]]
            foreach corner $corners {
                lappend cells [cell $row $found $corner]
            }
            lappend cells [status $row $found] [source $row]
            lappend lines [table_line $cells]
        }
    }
    lappend lines ""
    lappend lines "Run: $run."
    return [join $lines \n]\n
}

proc datasheet::main {arguments} {
    variable root
    set options [dict create \
        --run "" \
        --datsam build/signoff/datsam/spec/values.csv \
        --frontend build/signoff/frontend/spec/values.csv \
        --int2core build/signoff/int2core/spec/values.csv \
        --out [file join $root doc datasheet.md]]
    if {[llength $arguments] % 2} {
        error "usage: tclsh scripts/datasheet.tcl --run DESCRIPTION \[--datsam CSV\] \[--frontend CSV\] \[--int2core CSV\] \[--out FILE\]"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name; the options are [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set run [string trimright [string trim [dict get $options --run]] .]
    if {$run eq ""} {
        error "--run needs a description of the run, such as \"CI run of commit abc1234, 2026-12-21\""
    }

    set configs {}
    foreach {name file} {datsam signoff/datsam.toml frontend signoff/frontend.toml int2core signoff/int2core.toml} {
        set config [read_config $file]
        set values [dict get $options --$name]
        dict set config values $values
        dict set config found [read_values [file join $root $values] $config]
        lappend configs $config
    }
    set text [page $run $configs]

    # The table replaces what lies between the two marker lines of the datasheet.
    set out [dict get $options --out]
    if {![file exists $out]} {
        error "$out is missing"
    }
    set handle [open $out r]
    fconfigure $handle -encoding utf-8
    set sheet [read $handle]
    close $handle
    set begin "<!-- rows begin -->\n"
    set end "<!-- rows end -->"
    set first [string first $begin $sheet]
    set last [string first $end $sheet]
    if {$first < 0 || $last < $first} {
        error "$out has no lines '[string trim $begin]' and '$end' around the rows"
    }
    # Built from the two ends, since string replace leaves the text alone where nothing lies between.
    set sheet "[string range $sheet 0 [expr {$first + [string length $begin] - 1}]]$text[string range $sheet $last end]"
    set handle [open $out w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $sheet
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
