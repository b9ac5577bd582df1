# ============================================================================
# constraint.sdc  timing of cedstore_ctrl
# ============================================================================

current_design cedstore_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 40 kHz, the top of the oscillator's range. Both edges clock a register.
set period 25000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 50 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set async_inputs [get_ports {rail_hi full test_en}]

# The comparators and the oscillator end in regeneration inverters, and run
# goes to the oscillator's park devices and the drivers' enable.
set_input_transition 1.0 [all_inputs]
set_load 0.02 [get_ports run]

# rail_hi, full and test_en come from the comparators and the test pin with
# no relation to clk. Their timing to the registers' set and clear is not
# checked, because a set released at a clock edge may resolve either way and
# either is a correct burst end, with the break-before-make gap to settle in.
# Their path to run is bounded instead, so that full stops the pump within
# 100 ns.
set_false_path -from $async_inputs -to [all_registers]
set_max_delay 100 -from $async_inputs -to [get_ports run]

# run must follow every clock edge within 0.5 us, well inside the drivers'
# break-before-make gap. It leaves the block for the oscillator and the
# drivers, which sample nothing, so a path delay stands in for an output
# delay.
set_max_delay 500 -from [get_clocks clk] -to [get_ports run]
set_min_delay 0   -from [get_clocks clk] -to [get_ports run]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
