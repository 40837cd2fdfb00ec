# Nodes that a deck anchors, forces, sets or probes, counted on the circuit that it simulates.

namespace eval nodes {}

# READING
# Logical lines of a file with its includes read in: continuations joined, comments dropped, lower case.
# $ROOT is the project's root, and a relative path is taken from the including file's folder, or else
# from the root, as signoff takes it. A deck's first line is its title unless it is a dot card.
proc nodes::read {path root {parents {}} {deck 0}} {
    if {![file exists $path]} {
        set from [expr {[llength $parents] ? " (included from [lindex $parents end])" : ""}]
        error "nodes: $path is missing$from"
    }
    if {[llength $parents] > 12 || $path in $parents} {
        error "nodes: includes of $path nest too deep or loop"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set text [string map [list {${ROOT}} $root {$ROOT} $root] $text]

    set raw [split $text \n]
    if {$deck && ![string match .* [string trim [lindex $raw 0]]]} {
        set raw [lrange $raw 1 end]
    }
    set joined {}
    foreach line $raw {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }

    set lines {}
    foreach line $joined {
        regsub {\s\$\s.*$|;.*$} $line {} line
        if {[regexp -nocase {^\.(include|inc)\s+"?([^"\s]+)"?} $line -> - name]} {
            set other [file join [file dirname $path] $name]
            if {[file pathtype $name] eq "relative" && ![file exists $other]} {
                set other [file join $root $name]
            }
            lappend lines {*}[nodes::read [file normalize $other] $root [concat $parents [list $path]]]
        } elseif {[regexp -nocase {^\.lib\s} $line]} {
            continue
        } else {
            lappend lines [string tolower $line]
        }
    }
    return $lines
}

# PARSING
# A circuit from its lines: subckts (name to {ports elements}, the first definition kept, as ngspice
# keeps it), top (the deck's own elements), checks (node names that a card or probe names, each with the
# line it came from) and globals. An element is {name nodes model}, model empty for a primitive.
proc nodes::parse {lines} {
    set circuit [dict create subckts {} top {} checks {} globals {0 gnd}]
    set inside {}
    set control 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            } else {
                nodes::probes $line circuit
            }
            continue
        }
        switch -glob -- $first {
            .control {
                set control 1
            }
            .subckt {
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                lappend inside [list [lindex $words 1] $ports {}]
            }
            .ends {
                if {![llength $inside]} {
                    error "nodes: .ends without .subckt"
                }
                lassign [lindex $inside end] name ports elements
                set inside [lrange $inside 0 end-1]
                if {![dict exists $circuit subckts $name]} {
                    dict set circuit subckts $name [list $ports $elements]
                }
            }
            .nodeset - .ic {
                foreach {- node} [regexp -all -inline {v\(\s*([^)\s]+)\s*\)} $line] {
                    dict lappend circuit checks [list $node $line]
                }
            }
            .global {
                dict lappend circuit globals {*}[lrange $words 1 end]
            }
            .* {
            }
            default {
                set element [nodes::element $words]
                if {[llength $inside]} {
                    set level [lindex $inside end]
                    lset level 2 [concat [lindex $level 2] [list $element]]
                    lset inside end $level
                } else {
                    dict lappend circuit top $element
                    if {[string index $first 0] eq "b"} {
                        nodes::probes $line circuit
                    }
                    foreach node [lindex $element 1] {
                        dict lappend circuit checks [list $node $line]
                    }
                }
            }
        }
    }
    if {[llength $inside]} {
        error "nodes: .subckt [lindex $inside end 0] has no .ends"
    }
    return $circuit
}

# Node voltages that a line reads, v(a) and v(a, b), where the names are written out.
proc nodes::probes {line circuitName} {
    upvar $circuitName circuit
    foreach {- inner} [regexp -all -inline {\mv\(([^()]+)\)} $line] {
        foreach node [split $inner ,] {
            set node [string trim $node]
            if {[regexp {^[\w.\[\]#-]+$} $node] && ![regexp {^[0-9.e+-]+$} $node]} {
                dict lappend circuit checks [list $node $line]
            }
        }
    }
}

# One element line as {name nodes model}.
proc nodes::element {words} {
    set name [lindex $words 0]
    set rest [lrange $words 1 end]
    switch -- [string index $name 0] {
        r - c - l - v - i - b - d - f - h - w {
            set count 2
        }
        e - g {
            # A behavioural source has two nodes, a linear one four.
            set count [expr {[regexp {=|^vol$|^value$|^cur$} [lindex $rest 2]] ? 2 : 4}]
        }
        q - j {
            set count 3
        }
        m - s - t {
            set count 4
        }
        k {
            set count 0
        }
        x - n {
            set pins {}
            foreach word $rest {
                if {$word eq "params:" || [string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            if {[llength $pins] < 1} {
                error "nodes: instance $name names no cell"
            }
            return [list $name [lrange $pins 0 end-1] [lindex $pins end]]
        }
        a {
            # XSPICE: ports alone or in brackets, then the model
            set nodes {}
            foreach word [lrange $rest 0 end-1] {
                foreach node [split [string map {\[ " " \] " "} $word]] {
                    set node [string trimleft $node ~]
                    if {$node ne "" && $node ne "null" && [string index $node 0] ne "%"} {
                        lappend nodes $node
                    }
                }
            }
            return [list $name $nodes {}]
        }
        default {
            error "nodes: no rule for the element $name"
        }
    }
    if {[llength $rest] < $count} {
        error "nodes: $name has fewer than $count nodes"
    }
    return [list $name [lrange $rest 0 [expr {$count - 1}]] {}]
}

# FLATTENING
# Terminals on each net of the whole circuit, named as ngspice names them: top-level nets by their own
# name, an instance's inner nets by its path (xdut.xint1.sp), a port by the net that it meets above.
# An instance of a cell that the text does not define (a kit device) counts as one terminal on each node.
# Returns {terminals instances}, instances a dict from each instance path to its cell and ports.
proc nodes::flatten {circuit} {
    set terminals [dict create]
    set instances [dict create]
    set globals [dict get $circuit globals]
    nodes::expand $circuit [dict get $circuit top] "" [dict create] terminals instances $globals 0
    return [list $terminals $instances]
}

proc nodes::expand {circuit elements prefix map terminalsName instancesName globals depth} {
    upvar $terminalsName terminals $instancesName instances
    if {$depth > 30} {
        error "nodes: subcircuits nest deeper than 30 at $prefix"
    }
    foreach element $elements {
        lassign $element name pins model
        set outer {}
        foreach pin $pins {
            if {$pin in $globals} {
                lappend outer 0
            } elseif {[dict exists $map $pin]} {
                lappend outer [dict get $map $pin]
            } else {
                lappend outer $prefix$pin
            }
        }
        if {$model ne "" && [dict exists $circuit subckts $model]} {
            lassign [dict get $circuit subckts $model] ports inner
            if {[llength $ports] != [llength $outer]} {
                error "nodes: $prefix$name has [llength $outer] nodes, and $model has [llength $ports] ports"
            }
            set path $prefix$name
            dict set instances $path [list $model $ports]
            set down [dict create]
            foreach port $ports node $outer {
                dict set down $port $node
            }
            nodes::expand $circuit $inner "$path." $down terminals instances $globals [expr {$depth + 1}]
        } else {
            foreach node $outer {
                dict incr terminals $node
            }
        }
    }
}

# CHECK
# ngspice takes a node name that no element defines, such as a path to a port or to a net that an
# instance does not have, for a new node of its own and gives no error. So every node that the deck's own
# elements touch, or that a .nodeset, .ic or probe names, must hold at least two terminals, the deck's own
# element included. Returns a list of faults, empty where all hold.
proc nodes::faults {circuit} {
    lassign [nodes::flatten $circuit] terminals instances
    set faults {}
    set seen {}
    foreach check [dict get $circuit checks] {
        lassign $check node line
        if {$node in [dict get $circuit globals] || "$node $line" in $seen} {
            continue
        }
        lappend seen "$node $line"
        set count [expr {[dict exists $terminals $node] ? [dict get $terminals $node] : 0}]
        if {$count >= 2} {
            continue
        }
        set why [nodes::why $node $instances]
        lappend faults "$node has $count terminal[expr {$count == 1 ? "" : "s"}]$why: $line"
    }
    return $faults
}

# Where a path goes wrong, for the report.
proc nodes::why {node instances} {
    set parts [split $node .]
    if {[llength $parts] < 2} {
        return ""
    }
    set path [lindex $parts 0]
    foreach part [lrange $parts 1 end-1] {
        if {![dict exists $instances $path]} {
            return " (no instance $path)"
        }
        set path "$path.$part"
    }
    if {![dict exists $instances $path]} {
        return " (no instance $path)"
    }
    lassign [dict get $instances $path] cell ports
    if {[lindex $parts end] in $ports} {
        return " (a port of $cell, which ngspice names by the net above it)"
    }
    return " (no net [lindex $parts end] in $cell)"
}

# CONFIGURATIONS
# The part of a signoff configuration that says which netlist each cell takes: [library] cells and
# schematic, and each [[cell]] and [[bench]] with its string and list keys. Returns a dict with library
# (a dict), cells and benches (lists of dicts).
proc nodes::configuration {path} {
    set text [blocks::text_of $path]
    set config [dict create library {} cells {} benches {}]
    set table ""
    set current {}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            switch -- $table {
                library { dict set config library $current }
                cell { dict lappend config cells $current }
                bench { dict lappend config benches $current }
            }
            set table $name
            set current {}
        } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[(.*)\]\s*$} $line -> key items]} {
            dict set current $key [lmap {- value} [regexp -all -inline {"([^"]*)"} $items] {set value}]
        }
    }
    return $config
}

# The netlist files of a configuration's cells, by name: a cell's extraction where it has one, else its
# schematic. Each file must exist.
proc nodes::cell_files {config root} {
    set files [dict create]
    set library [dict get $config library]
    foreach cell [dict get $config cells] {
        set name [dict get $cell name]
        foreach key {extracted schematic} {
            if {[dict exists $cell $key]} {
                dict set files $name [dict get $cell $key]
                break
            }
        }
    }
    if {[dict exists $library cells]} {
        foreach cell [dict get $library cells] {
            if {[dict exists $files $cell]} {
                continue
            }
            if {![dict exists $library schematic]} {
                error "nodes: the library cell $cell has no netlist"
            }
            dict set files $cell [string map [list "{cell}" $cell] [dict get $library schematic]]
        }
    }
    dict for {name file} $files {
        set path [file join $root $file]
        if {![file exists $path]} {
            error "nodes: the netlist of $name, $file, is missing"
        }
        dict set files $name $path
    }
    return $files
}

# Cells of the configuration that it takes from an extraction.
proc nodes::extracted {config} {
    set found {}
    foreach cell [dict get $config cells] {
        if {[dict exists $cell extracted]} {
            lappend found [dict get $cell name]
        }
    }
    return $found
}

# A deck bench as signoff runs it: the configuration's cells first, so that they replace the deck's own
# copies, then the deck, with paths through an extracted cell's top-level instances flattened as signoff
# flattens them. Needs blocks.tcl.
proc nodes::deck_faults {config root deck} {
    set lines {}
    dict for {name path} [nodes::cell_files $config $root] {
        lappend lines {*}[nodes::read $path $root]
    }
    set text [join [nodes::read [file join $root $deck] $root {} 1] \n]
    foreach cell [nodes::extracted $config] {
        set text [blocks::flatten_paths $text $cell]
    }
    lappend lines {*}[split $text \n]
    return [nodes::faults [nodes::parse $lines]]
}

# The netlist that signoff hands a command bench: the listed cells' files in one, read in full.
proc nodes::command_netlist {config root cells path} {
    set files [nodes::cell_files $config $root]
    set lines {}
    foreach cell $cells {
        if {![dict exists $files $cell]} {
            error "nodes: the configuration does not define the cell $cell"
        }
        lappend lines {*}[nodes::read [dict get $files $cell] $root]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A generated deck, which includes its netlist itself.
proc nodes::file_faults {path root} {
    return [nodes::faults [nodes::parse [nodes::read $path $root {} 1]]]
}
