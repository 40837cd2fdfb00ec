namespace eval blocks {}

# BLOCK DECKS FOR A COMMAND BENCH
# A block deck from benches/ is written out with the corner's header and netlist in front, its $ROOT
# includes inlined, and the schematic copies of cells that the netlist already holds left out. Where the
# netlist holds a drawn cell (frontend, int2core) as an extraction, paths through the deck's top-level
# instances of it lose their inner dots, as the extraction flattens them (xcore.xota.cmc is
# xcore.xota_cmc).

proc blocks::text_of {path} {
    if {![file exists $path]} {
        error "blocks: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Names of the subcircuits that a netlist text defines, and whether a drawn cell in it is an extraction.
proc blocks::defined {text} {
    set names {}
    foreach {line name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}
proc blocks::extracted_core {text {cell frontend}} {
    set inside 0
    set found 0
    set defined [blocks::defined $text]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x} $line]} {
            set words [lsearch -all -inline -not [regexp -all -inline {\S+} [string tolower $line]] *=*]
            # The schematic level instantiates its cells, the extraction holds only devices.
            if {[lindex $words end] in $defined} {
                return 0
            }
        }
    }
    if {!$found} {
        error "blocks: the netlist holds no $cell"
    }
    return 1
}

# Instances of a cell at the deck's top level, continuation lines joined.
proc blocks::instances {text cell} {
    set found {}
    set depth 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            incr depth -1
        } elseif {$depth == 0 && [regexp -nocase "^\\s*(x\\S*)\\s.*\\s$cell\\s*$" $line -> name]} {
            lappend found [string tolower $name]
        }
    }
    return $found
}

# Paths through each instance of an extracted cell lose their inner dots.
proc blocks::flatten_paths {text cell} {
    foreach instance [blocks::instances $text $cell] {
        set pattern "(?:^|\[^\\w.\])[string map {. \\.} $instance]\\.((?:x\[\\w\\\[\\\]\]*\\.)+)"
        set out ""
        set rest $text
        while {[regexp -nocase -indices $pattern $rest -> inner]} {
            lassign $inner from to
            append out [string range $rest 0 [expr {$from - 1}]] [string map {. _} [string range $rest $from $to]]
            set rest [string range $rest [expr {$to + 1}] end]
        }
        set text "$out$rest"
    }
    return $text
}

proc blocks::inline {path root cells depth} {
    if {$depth > 8} {
        error "blocks: includes nest deeper than 8 at $path"
    }
    set lines {}
    foreach line [split [blocks::text_of $path] \n] {
        if {[regexp {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            if {[regexp {^build/xschem/(\w+)\.spice$} $relative -> cell] && [string tolower $cell] in $cells} {
                continue
            }
            lappend lines "* from $relative" {*}[blocks::inline [file join $root $relative] $root $cells [expr {$depth + 1}]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return $lines
}

proc blocks::render {deck folder root header netlist} {
    set netlist_text [blocks::text_of $netlist]
    set cells [blocks::defined $netlist_text]
    set body [blocks::inline $deck $root $cells 0]
    set lines [list [lindex $body 0] ".include \"$header\"" ".include \"$netlist\"" {*}[lrange $body 1 end]]
    set text [join $lines \n]
    foreach cell {frontend int2core} {
        if {($cell eq "frontend" || $cell in $cells) && [blocks::extracted_core $netlist_text $cell]} {
            set text [blocks::flatten_paths $text $cell]
        }
    }
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle $text
    close $handle
    # Post scripts that count capacitors read the netlist beside the run, as in a deck bench.
    file copy -force $netlist [file join $folder cells.spice]
    return [file join $folder deck.sp]
}

# JOBS
# jobs is a dict from name to {deck posts}; the decks run one after another, one single-thread ngspice
# each, so that a command bench takes one core as signoff counts it. posts is a dict from a result's
# name to a post script, each run with SIGNOFF_DIR set to the job's folder, so that one run can give
# several results; a job without posts gives one result under its own name. Returns a dict from result
# name to the text that the run and that post printed. A failed run or post is an error. The event loop
# keeps running while a deck runs, so the caller's own jobs go on.
proc blocks::run {jobs base root header netlist} {
    variable pending
    variable replies
    array unset replies
    dict for {name job} $jobs {
        lassign $job deck
        set folder [file join $base $name]
        blocks::render $deck $folder $root $header $netlist
        set handle [open "|sh -c {cd [list $folder] && ngspice -b deck.sp > run.log 2>&1; echo exit \$?}" r]
        fconfigure $handle -blocking 0
        set replies($name) ""
        set pending 1
        fileevent $handle readable [list blocks::finished $name $handle]
        while {$pending > 0} {
            vwait blocks::pending
        }
    }

    set results [dict create]
    set failures {}
    dict for {name job} $jobs {
        lassign $job deck posts
        set folder [file join $base $name]
        set log [blocks::text_of [file join $folder run.log]]
        if {[string trim $replies($name)] ne "exit 0"
            || [regexp -line {^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*failed to load)} $log line]} {
            lappend failures "$name: ngspice [string trim $replies($name)] [expr {[info exists line] ? $line : ""}] (see $folder/run.log)"
            continue
        }
        if {[dict size $posts] == 0} {
            dict set results $name $log
            continue
        }
        dict for {result post} $posts {
            set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
            set ::env(SIGNOFF_DIR) $folder
            set status [catch {exec {*}$post 2>@1} printed]
            set ::env(SIGNOFF_DIR) $saved
            if {$status} {
                lappend failures "$result: $post failed: $printed"
                continue
            }
            dict set results $result "$log\n$printed"
        }
    }
    if {[llength $failures]} {
        error "blocks: [join $failures "\n"]"
    }
    return $results
}

proc blocks::finished {name handle} {
    variable pending
    variable replies
    append replies($name) [read $handle]
    if {![eof $handle]} {
        return
    }
    close $handle
    incr pending -1
}

# A figure printed as "name = value"; the last one where a deck prints it more than once, or the one
# picked by which (first, last, min, max).
proc blocks::figure {text name {which last}} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text] {
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
            error "blocks: $name = '$value' is not a number"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "blocks: no $name printed"
    }
    switch -- $which {
        first { return [lindex $values 0] }
        last { return [lindex $values end] }
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default { error "blocks: no way '$which' to pick a figure" }
    }
}
