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

foreach cell [lrange $argv 1 end] {
    set sheet [file join $root xschem $cell.sch]
    set svg [file join $work $cell.svg]
    set png [file join $out ${cell}_schematic.png]
    file delete -force $svg
    if {[catch {exec xschem -x -q --rcfile $rcfile --tcl {set undo_type memory; set dark_colorscheme 0} \
            --command "xschem zoom_full; xschem print svg $svg" $sheet 2>@1} message]
        || ![file exists $svg]} {
        puts stderr "schematic_png: xschem wrote no picture of $cell\n$message"
        exit 1
    }
    if {[catch {exec rsvg-convert -w 2400 -b white $svg -o $png 2>@1} message]} {
        puts stderr "schematic_png: $cell: $message"
        exit 1
    }
    puts "schematic_png: $png"
}
