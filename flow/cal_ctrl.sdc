# ============================================================================
# cal_ctrl.sdc  clock, port delays and derates of the controller
# ============================================================================
current_design cal_ctrl

# ----------------------------------------------------------------------------
# clock
# ----------------------------------------------------------------------------
# The controller runs on the falling edge of the 256 kHz modulator clock CLK.
# The inversion sits in the phase generator, so the controller's own port clk
# is timed here as a plain rising-edge clock.
set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 $outputs

# The comparator latches on the rising edge of CLK, half a period after clk
# rises, and decides within 200 ns. RST_N is taken with the same window.
set_input_delay -clock clk -min [expr {0.5 * $clk_period}]         $inputs
set_input_delay -clock clk -max [expr {0.5 * $clk_period + 200.0}] $inputs

# Switch drivers, the DAC and the decimator read the outputs at the next
# rising edge of CLK, half a period after clk.
set_output_delay -clock clk -min 0.0                         $outputs
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] $outputs
