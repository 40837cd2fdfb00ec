# Datasheet pictures of leaf schematics: tclsh scripts/schematic_png.tcl OUT CELL...
# Writes OUT/CELL_schematic.png for each cell through xschem's SVG export and rsvg-convert.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/schematic_png.tcl OUTPUT_FOLDER CELL..."
    exit 1
}
set out [lindex $argv 0]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
foreach tool {xschem rsvg-convert} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "schematic_png: $tool is not installed (rsvg-convert comes with librsvg2-bin)"
        exit 1
    }
}
set work [file join $root build schematics]
file mkdir $work $out [file join $env(HOME) .xschem]

# Width and height of what a sheet draws, in its own units, from its wires, symbols and texts, so that
# every sheet is drawn at one scale.
proc extent {sheet} {
    set handle [open $sheet]
    set xs {}
    set ys {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^N \{?(-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^C \{[^\}]*\} (-?[\d.]+) (-?[\d.]+)} $line -> x y]} {
            lappend xs $x
            lappend ys $y
        } elseif {[regexp {^T \{([^\}]*)\}? (-?[\d.]+) (-?[\d.]+) \S+ \S+ ([\d.]+)} $line -> text x y size]} {
            # a character is about 30 units wide at size 1
            lappend xs $x [expr {$x + 30.0 * $size * [string length $text]}]
            lappend ys $y
        }
    }
    close $handle
    if {[llength $xs] < 2} {
        error "$sheet draws nothing"
    }
    set width [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 200}]
    set height [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] + 200}]
    return [list $width $height]
}

foreach cell [lrange $argv 1 end] {
    set sheet [file join $root xschem $cell.sch]
    set svg [file join $work $cell.svg]
    set png [file join $out ${cell}_schematic.png]
    file delete -force $svg
    lassign [extent $sheet] width height
    set width [expr {round(0.8 * $width)}]
    set height [expr {round(0.8 * $height)}]
    if {[catch {exec xschem -x -q --rcfile $rcfile --tcl {set undo_type memory; set dark_colorscheme 0} \
            --command "xschem print svg $svg $width $height" $sheet 2>@1} message]
        || ![file exists $svg]} {
        puts stderr "schematic_png: xschem wrote no picture of $cell\n$message"
        exit 1
    }
    if {[catch {exec rsvg-convert -b white $svg -o $png 2>@1} message]} {
        puts stderr "schematic_png: $cell: $message"
        exit 1
    }
    puts "schematic_png: $png"
}
