# Calibration logic constraints

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Drive the inputs from kit buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp zero}]

# Time cmp from the strobe
# The latch is strobed at the falling edge and decides within 100 ns. Another
# 10 ns are left for strobe to leave the block, and the output delay on strobe
# below holds it to them.
set_input_delay -max 110 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0 -clock clk -clock_fall [get_ports cmp]

set_input_delay 50 -clock clk [get_ports rst_n]

# Leave zero untimed
# zero is only used with the clock stopped after calibration, so it has no
# clock edge to be timed against.
set_false_path -from [get_ports zero]

# Drive the switches and the DAC early in the period
# Every output must settle within 10 ns of its clock edge to leave the filter
# the rest of the period. strobe leaves on the falling edge, so its delay to the
# next rising edge is 115 ns.
set_output_delay 240 -clock clk [get_ports {code* trim* inj_en inj_pol s1 s3 sref steer cal cal_done}]
set_output_delay 115 -clock clk [get_ports strobe]

# Load each output with a kit buffer and the route to the analog side
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
