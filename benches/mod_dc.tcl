# Whole modulator on transistors at three DC levels, one single-thread ngspice job per level.

set root [pwd]
foreach library {modulator blocks loop_model} {
    source [file join $root benches lib $library.tcl]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "mod_dc: $name is not set; run it through signoff"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set vcosim [file join $root build rtl dwa_cosim.so]
if {![file exists $vcosim]} {
    puts stderr "mod_dc: $vcosim is missing; run make rtl first"
    exit 1
}

# RUN PLAN
set levels {-0.4 0 0.4}
set period 100e-9
set first_edge 10e-9          ;# first rising clock edge
# The CMFB keeps running in reset and brings both OTAs' output common mode from where the operating point
# leaves it to within 70 mV of vcm in 16 cycles at every corner, as the datasheet asks of rst_n.
set reset_cycles 16
set settle_cycles 16
set counted_cycles 128
if {[info exists env(DATSAM_MOD_DC_CYCLES)]} {
    # Short runs for the CPU budget and the reset length; signoff never sets this.
    lassign $env(DATSAM_MOD_DC_CYCLES) settle_cycles counted_cycles reset_length
    if {$reset_length ne ""} {
        set reset_cycles $reset_length
    }
    set levels [lrange $levels 1 1]
    puts "mod_dc: short run of $reset_cycles reset, $settle_cycles + $counted_cycles cycles at 0 V only"
}
set vrefp 0.85
set vrefn 0.35
set vcm 0.6

# Cycle k starts at its rising clock edge. Release falls inside phase 1 of the first live cycle.
proc edge {k} {
    global first_edge period
    return [expr {$first_edge + $k * $period}]
}
set release [expr {[edge $reset_cycles] + 20e-9}]
set window_start [expr {$reset_cycles + $settle_cycles}]
set window_end [expr {$window_start + $counted_cycles}]
# code of cycle k is registered when its phase 2 ends, so it is read in phase 1 of cycle k + 1.
set read_offset 30e-9
set stop [expr {[edge [expr {$window_end + 1}]] + 40e-9}]

# DECKS
set files {}
foreach file {int1 int2 quantizer dwa_logic datsam} {
    lappend files [file join $root spice $file.sp]
}

proc deck {level folder reltol ceiling solver} {
    global env vdd files vrefp vrefn vcm period first_edge release stop vcosim
    set half [expr {$period / 2}]
    set lines [list "* mod_dc at $env(SIGNOFF_CORNER), input $level V" \
        ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach file $files {
        lappend lines ".include \"$file\""
    }
    # The whole loop cannot fit its run time at the block benches' reltol of 1e-4 (doc/cpu_budget.rst).
    lappend lines [string trimright ".option method=gear reltol=$reltol $solver"] \
        "* SUPPLY AND REFERENCE" \
        "vsup vdd 0 $vdd" \
        "vrp vrefp_src 0 $vrefp" "rrp vrefp_src vrefp 50" \
        "vrn vrefn_src 0 $vrefn" "rrn vrefn_src vrefn 50" \
        "vcm vcm_src 0 $vcm" "rcm vcm_src vcm 50" \
        "* INPUT" \
        "vip vinp_src 0 [expr {$vcm + $level / 2.0}]" "rip vinp_src vinp 50" \
        "vin vinn_src 0 [expr {$vcm - $level / 2.0}]" "rin vinn_src vinn 50" \
        "* CLOCK, RESET, TEST MODE" \
        "vclk clk_src 0 pulse(0 $vdd [expr {$first_edge - 0.25e-9}] 0.5n 0.5n [expr {$half - 0.5e-9}] $period)" \
        "rclk clk_src clk 50" \
        "vrst rst_src 0 pwl(0 0 $release 0 [expr {$release + 0.5e-9}] $vdd)" "rrst rst_src rst_n 50" \
        "vtm tmode_src 0 0" "rtm tmode_src tmode 50" \
        "xdut vinp vinn vrefp vrefn vcm clk rst_n tmode code0 code1 code2 code3 vdd 0 datsam" \
        "* the non-overlap latch needs a hint at the slow corner; clk starts low" \
        ".nodeset v(xdut.xclk.fb1)=0 v(xdut.xclk.fb2)=$vdd" \
        "* the comparators' SR latches start decided, not balanced at mid-supply" \
        [join [lmap j {0 1 2 3 4 5 6 7} {format ".nodeset v(xdut.th%d)=0 v(xdut.xq.xcomp%d.outb)=%s" $j $j $vdd}] \n] \
        "* code pins drive the receiving logic" \
        "cl0 code0 0 10f" "cl1 code1 0 10f" "cl2 code2 0 10f" "cl3 code3 0 10f" \
        ".control" \
        "save v(code0) v(code1) v(code2) v(code3) v(xdut.x1p) v(xdut.x1n) v(xdut.yp) v(xdut.yn)\
 v(xdut.xint1.sp) v(xdut.xint1.sn) v(xdut.xint1.vcmi) v(vrefp) v(vrefn) v(vinp) v(vinn) i(vsup) i(vrp) i(vrn)" \
        "tran 1n $stop 0 $ceiling" \
        "meas tran isup avg i(vsup) from=$release to=$stop" \
        "meas tran irp avg i(vrp) from=$release to=$stop" \
        "meas tran irn avg i(vrn) from=$release to=$stop" \
        "let power_w = -($vdd * isup + $vrefp * irp + $vrefn * irn)" \
        "print power_w" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "let x1p = v(xdut.x1p)" "let x1n = v(xdut.x1n)" "let yp = v(xdut.yp)" "let yn = v(xdut.yn)" \
        "let sump = v(xdut.xint1.sp)" "let sumn = v(xdut.xint1.sn)" "let vcmi = v(xdut.xint1.vcmi)" \
        "let refp = v(vrefp)" "let refn = v(vrefn)" "let inp = v(vinp)" "let inn = v(vinn)" \
        "let code0 = v(code0)" "let code1 = v(code1)" "let code2 = v(code2)" "let code3 = v(code3)" \
        "wrdata [file join $folder wave.txt] code0 code1 code2 code3 x1p x1n yp yn sump sumn vcmi refp refn inp inn" \
        "rusage time totiter traniter tranpoints" \
        ".endc" ".end"
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    file delete -force [file join $folder dwa_cosim.so]
    file link -symbolic [file join $folder dwa_cosim.so] $vcosim
    return $path
}

# Whole text of a file, or nothing where there is none.
proc text_of {path} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# JOBS
# One ngspice a level, all at once, each in its own folder. A setting is {reltol ceiling solver}. The
# first runs at reltol 5e-3 with a 3 ns step ceiling, KLU and gmin of 1e-11 S: 27% less time than reltol
# 2e-3 with 2 ns, KLU 7% less than the sparse solver, and gmin of 1e-11 in place of 1e-12 passed the
# stalls of the outer comparators' slow latches at ss_1v14_m40c in reset (doc/cpu_budget.rst, "Stalls");
# 10 pA a junction is far below what moves a code. A run that stops with a time step too small is run
# again at the next setting, from reltol 5e-3 with a 2.5 ns ceiling to the settings of the CI run of
# 0b3455d (reltol 2e-3 with the sparse solver and the default gmin, 2 ns, then 1 ns), and the level fails
# if the last one stalls too.
set settings {{5e-3 3n {klu gmin=1e-11}} {5e-3 2.5n {klu gmin=1e-11}} {2e-3 2n {}} {2e-3 1n {}}}
# A level known to stall at an earlier setting on this tree starts at a later one (for example
# tt_1v20_27c,0.4 1), since ngspice repeats a stall exactly and a stall late in a level costs that much
# time again. With int2core extracted no level stalls at the first setting (doc/cpu_budget.rst, "Second
# integrator drawn"). A change of the netlist or of the settings moves the stalls, so this is checked
# again then.
set first_setting [dict create]
if {[info exists env(DATSAM_MOD_DC_RELTOL)]} {
    # The solver check outside CI (make reltol-check) runs its levels with reltol alone changed in every
    # setting, and no model; signoff never sets this.
    lassign $env(DATSAM_MOD_DC_RELTOL) reltol levels
    set settings [lmap setting $settings {lreplace $setting 0 0 $reltol}]
    puts "mod_dc: solver check at reltol $reltol, level $levels only"
}
set running 0
array set status {}
array set attempt {}
array set reply {}
proc launch {level} {
    global env running attempt settings reply
    set folder [file join $env(SIGNOFF_DIR) level_$level]
    file mkdir $folder
    deck $level $folder {*}[lindex $settings $attempt($level)]
    # The shell stays until ngspice ends and then reports its exit code, so the pipe closes only then.
    set handle [open "|sh -c {cd [list $folder] && ngspice -b deck.sp > run.log 2>&1; echo exit \$?}" r]
    fconfigure $handle -blocking 0
    fileevent $handle readable [list finished $level $handle]
    set reply($level) ""
    incr running
}
proc finished {level handle} {
    global env running status attempt settings reply
    append reply($level) [read $handle]
    if {![eof $handle]} {
        return
    }
    close $handle
    set status($level) [expr {[string trim $reply($level)] eq "exit 0" ? "ok" : "failed: [string trim $reply($level)]"}]
    set log [file join $env(SIGNOFF_DIR) level_$level run.log]
    set stalled [regexp {Timestep too small} [text_of $log]]
    if {$stalled && $attempt($level) + 1 < [llength $settings]} {
        file rename -force $log $log.[incr attempt($level)]
        lassign [lindex $settings $attempt($level)] reltol ceiling solver
        puts "level $level: time step too small, run again at reltol $reltol with a ${ceiling}s step ceiling [expr {$solver eq {} ? {and the defaults} : "and $solver"}]"
        launch $level
    }
    incr running -1
}
foreach level $levels {
    set key $env(SIGNOFF_CORNER),$level
    set attempt($level) [expr {[dict exists $first_setting $key] ? [dict get $first_setting $key] : 0}]
    launch $level
}

# The model's block parameters at this corner come from their own decks while the levels run, without
# the noise bench, since the agreement run has no noise. A short run has no model.
set short [expr {[info exists env(DATSAM_MOD_DC_CYCLES)] || [info exists env(DATSAM_MOD_DC_RELTOL)]}]
set model_image [file join $env(SIGNOFF_DIR) model.vvp]
set model_status 0
if {!$short} {
    set model_status [catch {
        exec iverilog -g2012 -Wall -Wno-timescale -o $model_image [file join $root model datsam_model.sv] [file join $root rtl dwa.sv] 2>@1
        lassign [loopmodel::measure [file join $env(SIGNOFF_DIR) blocks] $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) 0] measured sources
    } model_message]
}
while {$running > 0} {
    vwait running
}

# FIGURES
set failed 0
set means {}
set corrected {}
set inputs {}
set peaks1 {}
set peaks2 {}
set powers {}
set reference {}
set incm_errors {}
foreach level $levels {
    set folder [file join $env(SIGNOFF_DIR) level_$level]
    set log [file join $folder run.log]
    set text [text_of $log]
    if {$status($level) ne "ok" || [regexp -line {^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*failed to load|Cannot open shared library.*)} $text line]} {
        puts stderr "mod_dc: level $level: ngspice $status($level) [expr {[info exists line] ? $line : ""}]; see $log"
        incr failed
        continue
    }
    if {![regexp -line {^power_w\s*=\s*(\S+)} $text -> power]} {
        puts stderr "mod_dc: level $level printed no power; see $log"
        incr failed
        continue
    }
    # ngspice's rusage: timepoints and seconds of analysis, for the CPU budget.
    set points ?
    set seconds ?
    regexp -line {(?:tranpoints|Transient timepoints)\s*=\s*(\S+)} $text -> points
    regexp -line {Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> seconds
    set table [wave::read [file join $folder wave.txt]]
    set times [wave::column $table time]
    set start [expr {[edge [expr {$window_start + 1}]] + $read_offset}]
    set codes [dsm::codes $table {code0 code1 code2 code3} $start $period $counted_cycles [expr {$vdd / 2}]]

    # References and input as seen at the pins over the window
    set from [edge $window_start]
    set to [edge $window_end]
    set vref [expr {[wave::at $times [wave::column $table refp] $to] - [wave::at $times [wave::column $table refn] $to]}]
    set vin [expr {[wave::at $times [wave::column $table inp] $to] - [wave::at $times [wave::column $table inn] $to]}]

    set x1_start [expr {[wave::at $times [wave::column $table x1p] [expr {[edge $window_start] + $read_offset}]] \
        - [wave::at $times [wave::column $table x1n] [expr {[edge $window_start] + $read_offset}]]}]
    set x1_end [expr {[wave::at $times [wave::column $table x1p] [expr {[edge $window_end] + $read_offset}]] \
        - [wave::at $times [wave::column $table x1n] [expr {[edge $window_end] + $read_offset}]]}]
    set mean [dsm::mean $codes]
    set fixed [dsm::corrected_mean $codes $x1_start $x1_end $vref]

    # OTA1 input common mode once the first counted cycle has integrated
    set probe [expr {[edge $window_start] + 95e-9}]
    set incm [expr {([wave::at $times [wave::column $table sump] $probe] + [wave::at $times [wave::column $table sumn] $probe]) / 2}]
    set vcmi [wave::at $times [wave::column $table vcmi] $probe]

    lappend means $mean
    lappend corrected $fixed
    lappend inputs $vin
    lappend reference $vref
    lappend peaks1 [dsm::peak_difference $table x1p x1n $release]
    lappend peaks2 [dsm::peak_difference $table yp yn $release]
    lappend powers $power
    lappend incm_errors [expr {$incm - $vcmi}]
    set pins($level) [list $vin $vref]
    # States held in phase 1 of every cycle after release, for the cycle-by-cycle model
    set held_first [expr {[edge [expr {$reset_cycles + 1}]] + $read_offset}]
    set held_count [expr {$window_end - $reset_cycles}]
    set held($level) [list [dsm::sampled_peak $table x1p x1n $held_first $period $held_count] \
        [dsm::sampled_peak $table yp yn $held_first $period $held_count]]
    set histogram($level) [loopmodel::histogram $codes]
    puts [format "level %+.1f V: pin input %.5f V, reference %.5f V, mean code %.5f, corrected %.5f, ideal %.5f, first-window int1 input cm %.1f mV against vcmi %.1f mV, %s timepoints in %s s at reltol %s, ceiling %s, options {%s}" \
        $level $vin $vref $mean $fixed [dsm::ideal_code $vin $vref] [expr {1e3 * $incm}] [expr {1e3 * $vcmi}] $points $seconds \
        {*}[lindex $settings $attempt($level)]]
    puts "codes $level: $codes"
}
if {$failed} {
    exit 1
}

set errors [lmap mean $means vin $inputs vref $reference {dsm::code_error_pct $mean $vin $vref}]
set errors_corrected [lmap mean $corrected vin $inputs vref $reference {dsm::code_error_pct $mean $vin $vref}]
puts "code errors (% of full scale): [lmap e $errors {format %+.3f $e}], corrected [lmap e $errors_corrected {format %+.3f $e}]"
puts [format "code_error_pct = %.4f" [expr {abs([dsm::worst $errors])}]]
if {[llength $levels] > 1} {
    puts [format "gain_error_pct = %.4f" [expr {abs([dsm::gain_error_pct $inputs $means [dsm::mean $reference]])}]]
}
puts [format "int1_peak_mv = %.2f" [expr {1e3 * [tcl::mathfunc::max {*}$peaks1]}]]
puts [format "int2_peak_mv = %.2f" [expr {1e3 * [tcl::mathfunc::max {*}$peaks2]}]]
puts [format "power_mw = %.4f" [expr {1e3 * [dsm::mean $powers]}]]
puts [format "incm_error_mv = %.2f" [expr {1e3 * abs([dsm::worst $incm_errors])}]]

# MODEL AT THE SAME LEVELS
# Same reset and windows, the input and reference as measured at the pins, zero comparator offsets,
# the netlist's capacitors without draws and no noise.
if {$short} {
    puts "mod_dc: short run, no model"
    exit 0
}
if {$model_status} {
    puts stderr "mod_dc: model parameters: $model_message"
    exit 1
}
puts "model parameters at $env(SIGNOFF_CORNER):"
foreach line $sources {
    puts "  $line"
}
set measured_levels {}
set modelled_levels {}
set busy_measured {}
set busy_modelled {}
foreach level $levels mean $means {
    lassign $pins($level) vin vref
    lassign $held($level) peak1 peak2
    set run [dict merge $measured [dict create vref $vref offset [lrepeat 8 0.0] noise_sigma 0 noise_seed 1 \
        input_dc $vin tone_amplitude 0 tone_cycles 0 tmode 0 \
        reset_cycles $reset_cycles settle_cycles $settle_cycles counted_cycles $counted_cycles]]
    if {[catch {loopmodel::run $model_image $env(SIGNOFF_DIR) model_$level $run} result]} {
        puts stderr "mod_dc: $result"
        exit 1
    }
    lassign $result model_codes model_x1 model_y
    set model_mean [dsm::mean $model_codes]
    lappend measured_levels [list $mean $peak1 $peak2]
    lappend modelled_levels [list $model_mean $model_x1 $model_y]
    # At zero input the loop idles in the flash's dead zone, and its excursions come from offsets of a
    # few mV, which the agreement run sets to zero. Its peaks are printed and not judged.
    if {abs($level) > 0} {
        lappend busy_measured [list $mean $peak1 $peak2]
        lappend busy_modelled [list $model_mean $model_x1 $model_y]
    }
    puts [format "level %+.1f V: mean code %.5f transistors, %.5f model; held int1 peak %.1f and %.1f mV, held int2 peak %.1f and %.1f mV" \
        $level $mean $model_mean [expr {1e3 * $peak1}] [expr {1e3 * $model_x1}] [expr {1e3 * $peak2}] [expr {1e3 * $model_y}]]
    puts "histogram $level, codes 0 to 8: transistors $histogram($level), model [loopmodel::histogram $model_codes]"
}
set agree_mean [lindex [loopmodel::agreement $measured_levels $modelled_levels] 0]
if {[llength $busy_measured] == 0} {
    puts stderr "mod_dc: no level with an input, so no peaks to compare"
    exit 1
}
lassign [loopmodel::agreement $busy_measured $busy_modelled] - agree_x1 agree_y
puts [format "model_agree_pct = %.4f" $agree_mean]
puts [format "int1_peak_agree_pct = %.2f" $agree_x1]
puts [format "int2_peak_agree_pct = %.2f" $agree_y]
