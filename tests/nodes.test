package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {blocks loop_model nodes} {
    source [file join $root benches lib $library.tcl]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# SMALL CIRCUITS
# half divides through its inner net m; its ports a and b are named by the nets that they meet above.
set half {
.subckt half a b
r1 a m 1k
r2 m b 1k
.ends
.subckt pair top bottom
xu top mid half
xl mid bottom half
.ends
}

proc faults_of {text} {
    nodes::faults [nodes::parse [split [string tolower $text] \n]]
}

test count-1 {terminals through two levels: inner nets by path, ports by the net above} -body {
    lassign [nodes::flatten [nodes::parse [split "$half\nv1 in 0 2\nxp in 0 pair\nrp xp.mid 0 1k\n" \n]]] terminals
    lmap net {in xp.mid xp.xu.m xp.xl.m xp.xu.a} {expr {[dict exists $terminals $net] ? [dict get $terminals $net] : 0}}
} -result {2 3 2 2 0}

test anchor-1 {an anchor on an inner net holds} -body {
    faults_of "$half\nv1 in 0 2\nx1 in 0 half\nlan x1.m an 1e9\nvan an 0 1\n"
} -result {}

test anchor-2 {an anchor on a port's path is a new node of its own} -body {
    faults_of "$half\nv1 in 0 2\nx1 in 0 half\nlan x1.a an 1e9\nvan an 0 1\n"
} -result {{x1.a has 1 terminal (a port of half, which ngspice names by the net above it): lan x1.a an 1e9}}

test anchor-3 {an anchor through an instance that is not there} -body {
    faults_of "$half\nv1 in 0 2\nx1 in 0 half\nvc c x2.m 0\nrc c 0 1k\n"
} -result {{x2.m has 1 terminal (no instance x2): vc c x2.m 0}}

test anchor-4 {an anchor on a net that the cell does not have} -body {
    faults_of "$half\nv1 in 0 2\nxp in 0 pair\nlan xp.xu.q an 1e9\nvan an 0 1\n"
} -result {{xp.xu.q has 1 terminal (no net q in half): lan xp.xu.q an 1e9}}

test anchor-5 {a top-level net with one element on it} -body {
    faults_of "v1 in 0 2\nr1 in 0 1k\nc1 out 0 1p\n"
} -result {{out has 1 terminal: c1 out 0 1p}}

test nodeset-1 {a nodeset on an inner net holds, one on a missing net fails} -body {
    faults_of "$half\nv1 in 0 2\nxp in 0 pair\n.nodeset v(xp.xu.m)=1.5 v(xp.xu.n)=1\n"
} -result {{xp.xu.n has 0 terminals (no net n in half): .nodeset v(xp.xu.m)=1.5 v(xp.xu.n)=1}}

test probe-1 {probes in a control section and a behavioural source, where names are written out} -body {
    faults_of "$half\nv1 in 0 2\nx1 in 0 half\nbm m 0 v = v(x1.m) + v(x1.b)\nrm m 0 1k\n.control\nop\nprint v(x1.m) v(x1.z, in) v(\$node)\n.endc\n"
} -result {{x1.b has 0 terminals (a port of half, which ngspice names by the net above it): bm m 0 v = v(x1.m) + v(x1.b)} {x1.z has 0 terminals (no net z in half): print v(x1.m) v(x1.z, in) v($node)}}

test probe-2 {a port count mismatch fails} -body {
    faults_of "$half\nv1 in 0 2\nx1 in half\n"
} -returnCodes error -result {nodes: x1 has 1 nodes, and half has 2 ports}

test element-1 {XSPICE ports in brackets, linear and behavioural sources} -body {
    list [nodes::element {a1 [a ~b] [c null] model}] [nodes::element {e1 a b c d 2}] \
        [nodes::element {e2 a b vol='v(c)'}] [nodes::element {xm d g s b sg13_lv_nmos w=1u l=0.13u}]
} -result {{a1 {a b c} {}} {e1 {a b c d} {}} {e2 {a b} {}} {xm {d g s b} sg13_lv_nmos}}

test element-2 {an element of no known kind fails} -body {
    nodes::element {zq a b}
} -returnCodes error -result {nodes: no rule for the element zq}

# FILES AND CONFIGURATIONS
test read-1 {includes from the file's folder or the root, continuations joined, a deck's title dropped} -body {
    set folder [makeDirectory read1]
    write_file [file join $folder lib inner.sp] "r2 b 0\n+ 1k\n"
    write_file [file join $folder lib outer.sp] ".include inner.sp\n* note\nR1 A B 1k \$ inline\n"
    write_file [file join $folder deck.sp] "Title\n.include \$ROOT/lib/outer.sp\n.include lib/inner.sp\n"
    nodes::read [file join $folder deck.sp] $folder {} 1
} -result {{r2 b 0 1k} {r1 a b 1k} {r2 b 0 1k}}

test read-2 {a missing include fails} -body {
    set folder [makeDirectory read2]
    write_file [file join $folder deck.sp] "Title\n.include \$ROOT/spice/gone.sp\n"
    nodes::read [file join $folder deck.sp] $folder {} 1
} -returnCodes error -match glob -result {nodes: */spice/gone.sp is missing (included from */deck.sp)}

set toml {
include = "x.limits.toml"
[library]
cells = ["bias", "ota2"]
schematic = "net/{cell}.spice"

[[cell]]
name = "core"
schematic = "spice/core.sp"
extracted = "lay/core.spice"

[[bench]]
name = "b1"
deck = "benches/b1.sp"

[[bench]]
name = "m"
command = "tclsh m.tcl"
cell = ["bias", "core"]
}

test config-1 {cells, their netlists and benches from a configuration} -body {
    set folder [makeDirectory config1]
    foreach file {net/bias.spice net/ota2.spice lay/core.spice} {
        write_file [file join $folder $file] "* $file\n"
    }
    set config [nodes::configuration [write_file [file join $folder c.toml] $toml]]
    list [dict map {name path} [nodes::cell_files $config $folder] {string map [list $folder F] $path}] \
        [nodes::extracted $config] [lmap bench [dict get $config benches] {dict get $bench name}] \
        [dict get [lindex [dict get $config benches] 1] cell]
} -result {{core F/lay/core.spice bias F/net/bias.spice ota2 F/net/ota2.spice} core {b1 m} {bias core}}

test config-2 {a cell's missing netlist fails} -body {
    set folder [makeDirectory config2]
    write_file [file join $folder net/bias.spice] "*\n"
    write_file [file join $folder net/ota2.spice] "*\n"
    nodes::cell_files [nodes::configuration [write_file [file join $folder c.toml] $toml]] $folder
} -returnCodes error -result {nodes: the netlist of core, lay/core.spice, is missing}

test deck-1 {a deck bench: the configuration's cell replaces the deck's copy, paths through its extraction flattened} -body {
    set folder [makeDirectory deck1]
    write_file [file join $folder net/bias.spice] ".subckt bias a\nr1 a 0 1k\n.ends\n"
    write_file [file join $folder net/ota2.spice] ".subckt ota2 a\nr1 a 0 1k\n.ends\n"
    write_file [file join $folder lay/core.spice] ".subckt core a\nX1 a xota_cmc cap_cmim w=1u l=1u\nX2 xota_cmc 0 cap_cmim w=1u l=1u\n.ends\n"
    write_file [file join $folder benches/b1.sp] \
        "Bench\n.subckt core a\nxota a ota2\n.ends\nv1 in 0 1\nxcore in core\nlc xcore.xota.cmc k 1e9\nvk k 0 0\nlb xcore.xota.gone k2 1e9\nvk2 k2 0 0\n"
    nodes::deck_faults [nodes::configuration [write_file [file join $folder c.toml] $toml]] $folder benches/b1.sp
} -result {{xcore.xota_gone has 1 terminal (no net xota_gone in core): lb xcore.xota_gone k2 1e9}}

# BENCHES OF THE PROJECT
# Every bench of every configuration, with the netlists that the configuration names; a missing one
# fails. A command bench's decks are written as it writes them: the block decks of the model's
# parameters through loopmodel::measure, and the whole-loop deck of mod_dc.
set header [write_file [file join [makeDirectory header] header.spice] "* no models\n"]

proc command_faults {config bench base} {
    global root header
    set cells [dict get $bench cell]
    set netlist [nodes::command_netlist $config $root $cells [file join $base cells.spice]]
    set command [dict get $bench command]
    if {![regexp {benches/(model|mod_dc)\.tcl} $command -> script]} {
        error "no rule here for the decks of '$command'"
    }
    set faults {}

    # Block decks, rendered as the bench renders them and checked in place of running them
    rename blocks::run real_run
    proc blocks::run {jobs base root header netlist} {
        set faults {}
        dict for {name job} $jobs {
            set path [blocks::render [lindex $job 0] [file join $base $name] $root $header $netlist]
            foreach fault [nodes::file_faults $path $root] {
                lappend faults "$name: $fault"
            }
        }
        error [list rendered $faults]
    }
    try {
        set status [catch {loopmodel::measure [file join $base blocks] $root $header $netlist} result]
    } finally {
        rename blocks::run {}
        rename real_run blocks::run
    }
    if {!$status || [lindex $result 0] ne "rendered"} {
        error "the block decks were not rendered: $result"
    }
    lappend faults {*}[lindex $result 1]

    # The whole loop's deck, from the script's own deck writer
    if {$script eq "mod_dc"} {
        set handle [open [file join $root benches mod_dc.tcl]]
        set text [read $handle]
        close $handle
        set cut [string first "\n# JOBS\n" $text]
        if {$cut < 0} {
            error "mod_dc.tcl has no JOBS section to stop before"
        }
        set child [interp create]
        interp hide $child exit
        foreach {name value} [list SIGNOFF_DIR $base SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
                SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt_1v20_27c] {
            $child eval [list set ::env($name) $value]
        }
        $child eval [list cd $root]
        $child eval [string range $text 0 $cut]
        set folder [file join $base level]
        file mkdir $folder
        set path [$child eval [list deck 0 $folder 5e-3 3n {}]]
        interp delete $child
        foreach fault [nodes::file_faults $path $root] {
            lappend faults "level deck: $fault"
        }
    }
    return $faults
}

foreach config_path [lsort [glob -directory [file join $root signoff] *.toml]] {
    if {[string match *.limits.toml $config_path]} {
        continue
    }
    set config_name [file rootname [file tail $config_path]]
    set config [nodes::configuration $config_path]
    foreach bench [dict get $config benches] {
        set name [dict get $bench name]
        if {[dict exists $bench deck]} {
            test bench-$config_name-$name "$config_name $name: every anchored, forced, set or probed node is on the circuit" -body {
                nodes::deck_faults $config $root [dict get $bench deck]
            } -result {}
        } elseif {[dict exists $bench cell]} {
            test bench-$config_name-$name "$config_name $name: the same for the decks that the command writes" -body {
                command_faults $config $bench [makeDirectory $config_name-$name]
            } -result {}
        }
    }
}

test project-1 {the check finds the CMFB probe of int2's old structure on today's int2 level} -body {
    set lines [nodes::read [file join $root benches ota2.sp] $root {} 1]
    lappend lines "vold cold xint2.xota.cmc 0" "rold cold 0 1k"
    lappend lines {*}[nodes::read [file join $root spice int2.sp] $root]
    lappend lines "xint2 o1p o1n y2p y2n t2p t2n t2p t2n vcm vrefp vrefn [lrepeat 32 0] p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 int2"
    set config [nodes::configuration [file join $root signoff datsam.toml]]
    dict for {cell path} [nodes::cell_files $config $root] {
        lappend lines {*}[nodes::read $path $root]
    }
    set faults [nodes::faults [nodes::parse [split [blocks::flatten_paths [join $lines \n] frontend] \n]]]
    lsearch -all -inline $faults xint2.*
} -result {{xint2.xota.cmc has 1 terminal (no instance xint2.xota): vold cold xint2.xota.cmc 0}}

cleanupTests
