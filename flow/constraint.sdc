# Constraints of wake_seq in the stock flow
current_design wake_seq

# CLK_INT runs at 60 MHz at most. We constrain it at 100 MHz for margin.
create_clock -name CLK_INT -period 10.0 [get_ports CLK_INT]
set_clock_uncertainty -setup 0.2 [get_clocks CLK_INT]
set_clock_uncertainty -hold 0.05 [get_clocks CLK_INT]

# 5% on-chip variation, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK_INT PD}]
set_input_delay 0.0 -clock CLK_INT [get_ports PD]
set_load 0.01 [get_ports READY]

# READY leaves on the falling edge of CLK_INT and gates the output clock in the buffer, so it must
# settle before the next rising edge. 2 ns of the low half are left to the buffer's gate.
set_output_delay 2.0 -clock CLK_INT [get_ports READY]

# PD is the asynchronous reset. It rises at any time and falls only while CLK_INT is stopped,
# because the analog chain is off in power-down, so none of its paths is timed.
set_false_path -from [get_ports PD]
