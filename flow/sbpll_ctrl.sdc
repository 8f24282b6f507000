# =============================================================================
# sbpll_ctrl.sdc  Clocks and port budgets of the controller
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

set ref_period 40.0

# Band 7's top at ff on the extracted ring is 1342 MHz (bench ringosc, ff,
# extracted), and the divider's least ratio is 16, so fb_clk runs at 83.9 MHz.
set fb_period 11.92

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# The edge count crosses to ref_clk Gray coded through two flip-flops, so its
# bits are held to one fb_clk period of skew rather than to either clock.
set_max_delay -from [get_clocks fb_clk] -to [get_clocks ref_clk] -ignore_clock_latency $fb_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# The reference tick that the fb domain watches for a stall crosses back the
# same way, Gray coded through two flip-flops.
set_max_delay -from [get_clocks ref_clk] -to [get_clocks fb_clk] -ignore_clock_latency $fb_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# rst_n rises while div_rst holds the divider, so fb_clk is quiet at its release.
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# The register port's host and the analog blocks sit beside the controller, so
# a fifth of the reference period covers their launch and wiring on each side.
set io_delay [expr {0.2 * $ref_period}]

set data_inputs [delete_from_list [all_inputs] [get_ports {ref_clk fb_clk}]]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -max $io_delay -clock ref_clk $data_inputs
set_input_delay  -min 0         -clock ref_clk $data_inputs
set_output_delay -max $io_delay -clock ref_clk [all_outputs]
set_output_delay -min 0         -clock ref_clk [all_outputs]
