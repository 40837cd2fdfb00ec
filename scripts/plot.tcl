#!/usr/bin/env tclsh
# Draws PNG plots with gnuplot:
#   plot.tcl spectrum OUT.png TITLE RECORD LABEL ?RECORD LABEL?
#   plot.tcl sndr OUT.png TITLE TABLE          (columns: level_dbfs sndr_db)
#   plot.tcl loopgain OUT.png TITLE TABLE      (columns: freq_hz mag_db phase_deg)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spectrum.tcl]

set rate 10e6
set band 156.25e3
set full_scale 4.0 ;# codes, a sine about mid-code 4
set floor_dbfs -200.0 ;# lowest level drawn

proc fail {message} {
    global work
    if {[info exists work]} {
        file delete -force $work
    }
    puts stderr "plot: $message"
    exit 1
}

# gnuplot single-quoted string
proc quote {text} {
    return '[string map {' ''} $text]'
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Rows of at least 'columns' numbers, with blank lines and # comments skipped.
proc read_table {path columns} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "table $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            fail "table $path line $number has fewer than $columns columns"
        }
        set fields [lrange $fields 0 [expr {$columns - 1}]]
        foreach field $fields {
            if {![spectrum::finite $field]} {
                fail "table $path line $number is not numeric: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        fail "table $path holds no rows"
    }
    return $rows
}

proc preamble {out title} {
    return [join [list \
        "set terminal pngcairo size 800,500 font 'sans,10' noenhanced" \
        "set output [quote $out]" \
        "set title [quote $title]" \
        "set grid" \
        "set border 3" \
        "set tics nomirror" \
        ""] \n]
}

# SPECTRUM
proc spectrum_plot {out title pairs} {
    global work rate band full_scale floor_dbfs
    set script [preamble $out $title]
    append script "set logscale x\n"
    append script "set xrange \[1e3:5e6\]\n"
    append script "set format x '%.0s%c'\n"
    append script "set xlabel 'frequency (Hz)'\n"
    append script "set ylabel 'power per bin (dBFS)'\n"
    append script "set key top left box opaque\n"
    append script "set arrow from $band, graph 0 to $band, graph 1 nohead dashtype 2 linecolor rgb 'gray30'\n"
    append script "set label 'band edge' at $band, graph 0.95 offset 0.5, 0\n"

    set curves {}
    set index 0
    foreach {record label} $pairs {
        if {[catch {spectrum::power [spectrum::read_record $record]} power]} {
            fail $power
        }
        set count [expr {2 * ([llength $power] - 1)}]
        set lines {}
        for {set k 1} {$k < [llength $power]} {incr k} {
            set value [lindex $power $k]
            # A bin of exactly zero has no level, so it is left out and the line bridges it.
            if {$value <= 0} {
                continue
            }
            set level [expr {max([spectrum::dbfs $value $full_scale], $floor_dbfs)}]
            lappend lines [format "%.6g %.4f" [expr {$k * $rate / $count}] $level]
        }
        set data [file join $work spectrum$index.dat]
        write_file $data [join $lines \n]\n
        lappend curves "[quote $data] using 1:2 with lines linewidth 1 title [quote $label]"
        incr index
    }
    append script "plot [join $curves {, }]\n"
    return $script
}

# SNDR
proc sndr_plot {out title table} {
    global work
    set data [file join $work sndr.dat]
    write_file $data [join [read_table $table 2] \n]\n
    set script [preamble $out $title]
    append script "set xlabel 'input level (dBFS)'\n"
    append script "set ylabel 'SNDR (dB)'\n"
    append script "unset key\n"
    append script "plot [quote $data] using 1:2 with linespoints pointtype 7 pointsize 0.8\n"
    return $script
}

# LOOP GAIN
proc loopgain_plot {out title table} {
    global work
    set data [file join $work loopgain.dat]
    write_file $data [join [read_table $table 3] \n]\n
    set script [join [list \
        "set terminal pngcairo size 800,500 font 'sans,10' noenhanced" \
        "set output [quote $out]" \
        "set grid" \
        "set logscale x" \
        "set autoscale xfix" \
        "set lmargin 10" \
        "set format x '%.0s%c'" \
        "unset key" \
        "set multiplot layout 2,1 title [quote $title]" \
        "set ylabel 'magnitude (dB)'" \
        "plot [quote $data] using 1:2 with lines linewidth 1.5" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'phase (degrees)'" \
        "plot [quote $data] using 1:3 with lines linewidth 1.5 linecolor 2" \
        "unset multiplot" \
        ""] \n]
    return $script
}

# ARGUMENTS
lassign $argv kind out title
set inputs [lrange $argv 3 end]
switch -- $kind {
    spectrum {
        if {[llength $inputs] ni {2 4}} {
            fail "usage: plot.tcl spectrum OUT.png TITLE RECORD LABEL ?RECORD LABEL?"
        }
    }
    sndr - loopgain {
        if {[llength $inputs] != 1} {
            fail "usage: plot.tcl $kind OUT.png TITLE TABLE"
        }
    }
    default {
        fail "usage: plot.tcl spectrum|sndr|loopgain OUT.png TITLE ..."
    }
}
set gnuplot [auto_execok gnuplot]
if {$gnuplot eq ""} {
    fail "gnuplot is not installed"
}

# SCRIPT
set work [file join $root build plot-[pid]]
file delete -force $work
file mkdir $work
set out [file normalize $out]
file mkdir [file dirname $out]
file delete -force $out
switch -- $kind {
    spectrum {
        set script [spectrum_plot $out $title $inputs]
    }
    sndr {
        set script [sndr_plot $out $title [lindex $inputs 0]]
    }
    loopgain {
        set script [loopgain_plot $out $title [lindex $inputs 0]]
    }
}
set script_file [file join $work plot.gp]
write_file $script_file $script

# GNUPLOT
# Warnings go straight to stderr, so only the exit status and the picture decide. After a failure the
# work folder is kept, so that its script can be read.
if {[catch {exec {*}$gnuplot $script_file 2>@ stderr} message]} {
    unset work
    fail "gnuplot failed on $script_file: $message"
}
if {![file isfile $out] || [file size $out] == 0} {
    fail "gnuplot wrote no $out"
}
file delete -force $work
puts "plot: $out"
