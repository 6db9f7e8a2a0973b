# ---------------------------------------------------------------------------
# constraint.sdc   Trim search constraints at 32 MHz
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period    31.25
set port_pct  0.20

# ===========================================================================
# Clock
# ===========================================================================

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set inputs    [all_inputs -no_clocks]
set outputs   [all_outputs]

# ===========================================================================
# Derates
# ===========================================================================

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ===========================================================================
# Ports
# ===========================================================================

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port delays count from the mean clock arrival at the registers once the
# tree is built. rst_n is released by the core's reset synchroniser on clk,
# so it is timed like the other inputs and its recovery and removal are
# checked.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$port_pct * $period}] $inputs
set_input_delay  {*}$outside -min 0.0                          $inputs
set_output_delay {*}$outside -max [expr {$port_pct * $period}] $outputs
set_output_delay {*}$outside -min 0.0                          $outputs
