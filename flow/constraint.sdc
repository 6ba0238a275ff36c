# ============================================================================
# constraint.sdc  dubra_ctrl on strobe, 40 MHz
# ============================================================================
current_design dubra_ctrl

# ---- clock ------------------------------------------------------------------
set period 25.0
create_clock -name strobe -period $period [get_ports strobe]
set_clock_uncertainty -setup 0.20 [get_clocks strobe]
set_clock_uncertainty -hold  0.05 [get_clocks strobe]

# ---- drive and load -----------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.030 [all_outputs]

# ---- inputs -------------------------------------------------------------------
# s, c and win are loaded by the detector's and lockdet's flops on the strobe
# edge at this port, and the bus is written on strobe too. No credit is taken
# for those flops' clock-to-output delay.
set strobe_inputs [get_ports {s[*] c[*] win addr[*] wdata[*] we}]
set_input_delay -max 5.0 -clock strobe $strobe_inputs
set_input_delay -min 0.0 -clock strobe $strobe_inputs

# enable is the asynchronous reset. Its release is retimed by enable_sync, and
# clean_count and rst_n hold while enable_sync[1] is low, so only its delay to
# those three flops is bounded and its removal check is dropped.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

# ---- outputs ------------------------------------------------------------------
# The analog side and the bus take the codes within the cycle, so the outputs
# get the inputs' 20 % of the period. They are not timed to reference edge 2.
set_output_delay -max 5.0 -clock strobe [all_outputs]
set_output_delay -min 0.0 -clock strobe [all_outputs]

# ---- derate -------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
