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
set out_code  0.60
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

# code must settle within 40 % of the cycle, since retime samples it every CK
set_output_delay -max [expr {$out_code * $clk_period}] -clock clk_logic [get_ports {code[*]}]

# lock, lol, reg_ack and reg_rdata go to the register port, which synchronises reg_ack
set_output_delay -max [expr {$out_port * $clk_period}] -clock clk_logic \
  [get_ports {lock lol reg_ack reg_rdata[*]}]

set_output_delay -min 0.0 -clock clk_logic [all_outputs]
