current_design lacspin_seq

# 640 kHz sequencer clock
create_clock -name clk -period 1562.5 [get_ports clk]

# rst_n and rrl_en come from the bench unrelated to clk; each enters through two flops, so the
# delays below only bound the wiring to the first flop
set_input_delay 312.5 -clock clk [get_ports {rst_n rrl_en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n rrl_en}]

# each output drives one sg13g2_buf_1 ahead of its level shifter
set_output_delay 312.5 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
