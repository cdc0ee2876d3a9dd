# ======================================================================
# dll_ctrl.sdc  Timing constraints of the DLL control logic
# ======================================================================

current_design dll_ctrl

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

# clk_logic is CK/8, at most 75 MHz (13.33 ns). The 10 ns period leaves a
# margin of 3.33 ns, a quarter of that period.
set clk_period 10.0
create_clock -name clk_logic -period $clk_period [get_ports clk_logic]

# Divider and CK jitter
set_clock_uncertainty -setup 0.20 [get_clocks clk_logic]
set_clock_uncertainty -hold  0.05 [get_clocks clk_logic]

# On-chip variation
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Delays are shares of the period, counted from clk_logic at its port.
# Every input is asynchronous to clk_logic, so each minimum is zero.
set in_sync   0.30
set in_held   0.50
set out_port  0.30

# pd comes from the detector flop on fbclk and meets one synchroniser flop
set_input_delay -max [expr {$in_sync * $clk_period}] -clock clk_logic [get_ports pd]

# reg_req toggles and meets two synchroniser flops
set_input_delay -max [expr {$in_sync * $clk_period}] -clock clk_logic [get_ports reg_req]

# reg_we, reg_addr and reg_wdata are held from before the toggle until reg_ack
set_input_delay -max [expr {$in_held * $clk_period}] -clock clk_logic \
  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

# rst_n is released only into flops that synchronise it
set_input_delay -max [expr {$in_held * $clk_period}] -clock clk_logic [get_ports rst_n]

set_input_delay -min 0.0 -clock clk_logic [all_inputs -no_clocks]

# retime takes code on every linein fall, so a change must settle before the
# aperture of the linein fall after the logic edge opens, and must not move
# before the aperture of the one before it has closed. From clk_logic at
# this port that leaves 0.05 to 1.27 ns at 600 MHz: the late end at the
# slow corner (fine 0 at 343 ps, the aperture opening 420 ps before the
# fall, clk_logic 324 ps after rxclk falls), the early end at the fast
# corner (fine 7 at 261 ps, the aperture closing 76 ps before the fall,
# clk_logic about 150 ps after rxclk falls). The clock uncertainty is
# taken off both ends.
set code_latest   1.27
set code_earliest 0.05
set_output_delay -max [expr {$clk_period - $code_latest}] -clock clk_logic [get_ports {code[*]}]
set_output_delay -min [expr {-$code_earliest}] -clock clk_logic [get_ports {code[*]}]

# lock, lol, reg_ack and reg_rdata go to the register port, which synchronises reg_ack
set_output_delay -max [expr {$out_port * $clk_period}] -clock clk_logic \
  [get_ports {lock lol reg_ack reg_rdata[*]}]

set_output_delay -min 0.0 -clock clk_logic [get_ports {lock lol reg_ack reg_rdata[*]}]
