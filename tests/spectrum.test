package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib spectrum.tcl]

set pi [expr {4 * atan(1.0)}]

# Sum of sines, each {amplitude bin} with a fractional bin allowed, on an offset, over N samples.
proc tones {count offset args} {
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude bin} $args {
            set value [expr {$value + $amplitude * sin(2 * $::pi * $bin * $n / $count)}]
        }
        lappend record $value
    }
    return $record
}

# Seeded white Gaussian noise added to a record (Box-Muller).
proc noisy {record sigma seed} {
    expr {srand($seed)}
    lmap value $record {
        set radius [expr {sqrt(-2 * log(1 - rand()))}]
        expr {$value + $sigma * $radius * cos(2 * $::pi * rand())}
    }
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc bins {power first last} {
    tcl::mathop::+ {*}[lrange $power $first $last]
}

proc record_file {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spectrum-test-[pid]]
file mkdir $folder

# POWER

test power-1 {a coherent sine on an offset sums to A^2/2 over its lobe} -body {
    set power [spectrum::power [tones 4096 4.0 1.5 101]]
    near [spectrum::dbfs [bins $power 97 105] 1.5] 0.0 0.1
} -result ok

test power-2 {half the amplitude is 6.02 dB down} -body {
    set power [spectrum::power [tones 4096 4.0 0.75 101]]
    near [spectrum::dbfs [bins $power 97 105] 1.5] -6.02 0.1
} -result ok

test power-3 {a tone between bins keeps its power within the lobe about its peak} -body {
    set power [spectrum::power [tones 4096 0.0 2.0 100.5]]
    near [spectrum::dbfs [bins $power 96 104] 2.0] 0.0 0.1
} -result ok

test power-4 {white noise: bins sum to its variance, the mean is removed} -body {
    set power [spectrum::power [noisy [tones 4096 3.0] 0.1 1]]
    list [llength $power] [near [expr {10 * log10([bins $power 0 end] / 0.01)}] 0.0 0.5]
} -result {2049 ok}

test power-5 {a length that is not a power of two fails} -body {
    spectrum::power [tones 3000 0.0 1.0 101]
} -returnCodes error -match glob -result {*power of two*3000}

# SNDR

# Each one-sided bin holds 2 sigma^2 / N of white noise on average. The noise sum runs over bins 5 to
# band less the tone's nine, 1011 bins here. A band this wide keeps the estimate within 0.5 dB.
test sndr-1 {sine plus white noise gives the SNDR of its in-band share} -body {
    set power [spectrum::power [noisy [tones 4096 4.0 1.0 101] 0.01 1]]
    set expected [expr {10 * log10(0.5 / (1011 * 2 * 0.01**2 / 4096))}]
    near [spectrum::sndr $power 101 1024] $expected 0.5
} -result ok

test sndr-2 {a spur 40 dB below the tone gives 40 dB} -body {
    set power [spectrum::power [tones 4096 4.0 1.0 101 0.01 301]]
    near [spectrum::sndr $power 101 1024] 40.0 0.1
} -result ok

test sndr-3 {out-of-band spur and DC do not count} -body {
    set power [spectrum::power [tones 4096 4.0 1.0 101 0.01 301 0.1 1500]]
    near [spectrum::sndr $power 101 1024] 40.0 0.1
} -result ok

test sndr-4 {a tone above the band fails} -body {
    set power [spectrum::power [tones 4096 0.0 1.0 1500 0.01 301]]
    spectrum::sndr $power 1500 1024
} -returnCodes error -match glob -result {tone bin 1500 lies outside the band*}

test sndr-5 {a tone in the DC bins fails} -body {
    set power [spectrum::power [tones 4096 0.0 1.0 3 0.01 301]]
    spectrum::sndr $power 3 1024
} -returnCodes error -match glob -result {tone bin 3 lies outside the band*}

test sndr-6 {no noise fails} -body {
    set power [lrepeat 2049 0.0]
    lset power 101 0.5
    spectrum::sndr $power 101 1024
} -returnCodes error -match glob -result {noise power is 0.0}

test sndr-7 {no signal fails} -body {
    spectrum::sndr [lrepeat 2049 0.0] 101 1024
} -returnCodes error -match glob -result {signal power is 0.0}

# SPURS

test spur-1 {larger spur first} -body {
    set power [spectrum::power [noisy [tones 4096 4.0 1.0 101 0.01 301 0.003 501] 1e-5 1]]
    lassign [spectrum::largest_spur $power 101 1024] spur bin
    list $bin [near [spectrum::dbfs $spur 1.0] -40.0 0.1]
} -result {301 ok}

test spur-2 {larger spur second} -body {
    set power [spectrum::power [noisy [tones 4096 4.0 1.0 101 0.003 301 0.01 501] 1e-5 1]]
    lassign [spectrum::largest_spur $power 101 1024] spur bin
    list $bin [near [spectrum::dbfs $spur 1.0] -40.0 0.1]
} -result {501 ok}

test spur-3 {a spur between bins counts whole} -body {
    set power [spectrum::power [noisy [tones 4096 4.0 1.0 101 0.008 201 0.01 400.5] 1e-5 1]]
    lassign [spectrum::largest_spur $power 101 1024] spur bin
    list [expr {$bin in {400 401}}] [near [spectrum::dbfs $spur 1.0] -40.0 0.1]
} -result {1 ok}

test spur-4 {the tone's own lobe and spurs above the band are left out} -body {
    set power [spectrum::power [noisy [tones 4096 4.0 1.0 101 0.003 301 0.1 1500] 1e-5 1]]
    lassign [spectrum::largest_spur $power 101 1024] spur bin
    list $bin [near [spectrum::dbfs $spur 1.0] [expr {20 * log10(0.003)}] 0.1]
} -result {301 ok}

test spur-5 {a tone outside the band fails} -body {
    spectrum::largest_spur [lrepeat 2049 1.0] 2000 1024
} -returnCodes error -match glob -result {tone bin 2000 lies outside the band*}

# FULL SCALE

test dbfs-1 {full scale of the 9-level code is a sine of 4 codes} -body {
    list [near [spectrum::dbfs 8.0 4] 0.0 1e-9] [near [spectrum::dbfs 0.08 4] -20.0 1e-9]
} -result {ok ok}

test dbfs-2 {zero power fails} -body {
    spectrum::dbfs 0.0 4
} -returnCodes error -match glob -result {power must be positive*}

# COHERENT BINS

test coherent-1 {nearest odd bin and its frequency} -body {
    spectrum::coherent_bin 4096 10e6 50e3
} -result {21 51269.53125}

test coherent-2 {an even target goes to the odd bin below} -body {
    spectrum::coherent_bin 16384 10e6 [expr {40 * 10e6 / 16384}]
} -result {39 23803.7109375}

test coherent-3 {a frequency above Nyquist fails} -body {
    spectrum::coherent_bin 4096 10e6 6e6
} -returnCodes error -match glob -result {frequency 6e6 lies outside*}

# RECORD FILES

test record-1 {comments and blank lines are skipped} -body {
    spectrum::read_record [record_file good.txt "# codes\n4\n\n5\n  # mid\n3\n4.5\n"]
} -result {4 5 3 4.5}

test record-2 {a missing file fails} -body {
    spectrum::read_record [file join $folder missing.txt]
} -returnCodes error -match glob -result {record *missing.txt cannot be read}

test record-3 {an empty record fails} -body {
    spectrum::read_record [record_file empty.txt "# no samples\n\n"]
} -returnCodes error -match glob -result {record *empty.txt holds no samples}

test record-4 {a garbled line fails with its number} -body {
    spectrum::read_record [record_file garbled.txt "4\n5\n4x\n3\n"]
} -returnCodes error -match glob -result {record *garbled.txt line 3 is not a number: 4x}

test record-5 {a length that is not a power of two fails} -body {
    spectrum::read_record [record_file three.txt "4\n5\n3\n"]
} -returnCodes error -match glob -result {record *three.txt holds 3 samples, not a power of two}

test record-6 {NaN is not a sample} -body {
    spectrum::read_record [record_file nan.txt "4\nnan\n"]
} -returnCodes error -match glob -result {*line 2 is not a number: nan}

file delete -force $folder
cleanupTests
