current_design fag9t_standby

create_clock -name CLK -period 10.0 [get_ports CLK]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each output feeds one sg13g2_buf_2 in the macro (2.5 fF) and its wire
set_load 0.005 [all_outputs]

# SLEEP and RST_N come from a host register clocked on the rising edge. 2.0 ns covers its
# clock-to-output and the wire at the slow corner, and the minimum takes both as zero.
set_input_delay -clock CLK -max 2.0 [get_ports {SLEEP RST_N}]
set_input_delay -clock CLK -min 0.0 [get_ports {SLEEP RST_N}]

# the outputs are captured by the macro's registers at the next rising edge. 1.0 ns covers the
# kit buffer, the gate ahead of the register and its setup, and the minimum gives no credit for
# the register's clock buffer.
set_output_delay -clock CLK -max 1.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
