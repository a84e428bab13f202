# -----------------------------------------------------------------------------
# constraint.sdc    Trim register on the SoC register-bus clock
# -----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set period       10.0
set io_fraction  0.2
set io_delay     [expr {$io_fraction * $period}]
set input_early  0.1
set output_early 0.0

# ---- clock ---------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- drive and load ------------------------------------------------------------
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# trim driver gates and the wire to them
set_load 0.02 [all_outputs]

# ---- port budgets --------------------------------------------------------------
# rst_n comes from the SoC's reset synchroniser on clk, so its release is timed
# (recovery and removal) like any other input.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $io_delay     $inputs
set_input_delay  {*}$outside -min $input_early  $inputs
set_output_delay {*}$outside -max $io_delay     [all_outputs]
set_output_delay {*}$outside -min $output_early [all_outputs]
