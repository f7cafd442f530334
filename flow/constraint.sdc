# bafsc_cal constraints

current_design bafsc_cal

# Clock
create_clock -name clk -period 250.0 [get_ports clk]

# Level shifter drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DEC_R settles 10 to 20 ns after every clock edge, rising and falling
set_input_delay -clock clk -min 10.0 [get_ports dec]
set_input_delay -clock clk -max 20.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 10.0 -add_delay [get_ports dec]
set_input_delay -clock clk -clock_fall -max 20.0 -add_delay [get_ports dec]

# RSTN_R follows EN and READY, which move 2 to 20 ns after a clock edge of either polarity
set_input_delay -clock clk -min 2.0 [get_ports rst_n]
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 2.0 -add_delay [get_ports rst_n]
set_input_delay -clock clk -clock_fall -max 20.0 -add_delay [get_ports rst_n]

# The analog side samples the outputs at the next (falling) edge, and 40 ns is kept for the up-shifters
set outputs [get_ports {cal trim[*] bleed cal_done pgood}]
set_output_delay -clock clk -clock_fall -max 40.0 $outputs

# The analog side also samples at the launching edge, from CLK ahead of CLK_R, so outputs need only hold past it
set_output_delay -clock clk -min 0.0 -add_delay $outputs
