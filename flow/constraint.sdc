# CLOCK
# clk is phase 2, high from 52 to 98 ns of the cycle that starts at the modulator clock's rising edge.
create_clock -name phi2 -period 100 -waveform {52 98} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks phi2]
set_clock_uncertainty -hold 0.05 [get_clocks phi2]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {sel[*]}]   ;# one DAC driver and the wire into the core
set_load 0.01 [get_ports {code[*]}]

# THERMOMETER CODE
# The comparators fire on phase 1 and decide a few ns after it rises, and their SR latches hold therm
# in between. Phase 1 rises at least 1 ns after phase 2 falls (the generator's gap at the fast corner).
set_input_delay -clock phi2 -clock_fall -max 10 [get_ports {therm[*]}]
set_input_delay -clock phi2 -clock_fall -min 1 [get_ports {therm[*]}]

# SELECT LINES
# The DAC drivers follow sel from phase 2's rising edge and want it 4 ns ahead. The top plates let go
# when phase 2 falls, so the hold check is against the falling edge.
set_output_delay -clock phi2 -max 4 [get_ports {sel[*]}]
set_output_delay -clock phi2 -clock_fall -min 0 -add_delay [get_ports {sel[*]}]

# CODE
# Logic on the same phase 2 takes code at the next falling edge.
set_output_delay -clock phi2 -clock_fall -max 5 [get_ports {code[*]}]
set_output_delay -clock phi2 -clock_fall -min 0 [get_ports {code[*]}]

# RESET AND TEST MODE
# rst_n is asynchronous and tmode is static, so both keep a bound of 10 ns and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n tmode}]
set_false_path -hold -from [get_ports {rst_n tmode}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
