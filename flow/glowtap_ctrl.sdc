# ============================================================================
# glowtap_ctrl.sdc
# Timing constraints of the control logic
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# clk312 is the serialiser clock, related to clk at exactly twice its
# frequency with a rising edge on every clk rising edge. The two are not put
# in clock groups, so the line word into the serialiser is timed at half a clk
# period for setup and at the coinciding edge for hold.
set clk_period 6.4
create_clock -name clk    -period $clk_period                 -waveform {0.0 3.2} [get_ports clk]
create_clock -name clk312 -period [expr {$clk_period / 2.0}]  -waveform {0.0 1.6} [get_ports clk312]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set clock_ports  [get_ports {clk clk312}]
set async_ports  [get_ports {rst_n duty_cmp ofs_cmp cmp_vld bias_ok}]
set apb_inputs   [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set word_inputs  [get_ports {word[*]}]
set apb_outputs  [get_ports {prdata[*] pready pslverr}]
set line_outputs [get_ports {d32[*]}]
set analog_outputs [get_ports {tap_sign[*] tap_mag[*] dcc_code[*] chain_code[*] ofs_code[*] sense_en[*] sense_sel chop sa_clk ready error_code[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------

# The APB bridge and the word source are registers on the same clk tree, so
# the delays count from the mean clock arrival at this block's registers. A
# register's clock-to-output and some 1 ns of wire and buffers give 1.5 ns on
# either side, which leaves 3.3 ns to the read path from paddr to prdata.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 1.5 [concat $apb_inputs $word_inputs]
set_input_delay  {*}$outside -min 0.2 [concat $apb_inputs $word_inputs]
set_output_delay {*}$outside -max 1.5 [concat $apb_outputs $analog_outputs]
set_output_delay {*}$outside -min 0.0 [concat $apb_outputs $analog_outputs]

# d32 feeds the kit buffers and the first CMOS mux rank, retimed on clk312
set line_clock [at_mean_arrival clk312]
set_output_delay {*}$line_clock -max 1.0 $line_outputs
set_output_delay {*}$line_clock -min 0.0 $line_outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# The reset and the detector and bias flags reach only reset_sync and sync2
# registers, so they carry a bound of one clk312 period and no hold check.
set_input_delay -clock clk 0.0 $async_ports
set_max_delay 3.2 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports
