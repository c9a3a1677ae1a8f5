current_design revtap_sar

# 4 MHz, 50% duty
create_clock -name clk -period 250 -waveform {0 125} [get_ports clk]

set data_inputs [get_ports {rst_n en test}]
set analog_outputs [get_ports {sample cmp_en dac[*] ext[*] bank_up bank_dn}]
set chip_outputs [get_ports {dout[*] dvalid dtag[*]}]

# every port sits behind a kit buffer (buf_2), in the core or on the chip
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# one buf_2 input (1.7 fF) and about 50 um of wire
set_load 0.008 [all_outputs]

# The comparator is strobed on the falling edge and decides within 60 ns, then passes a buf_2 (1 ns
# at the slow corner). Its latch holds the last decision until the strobe, and no decision comes
# sooner than a few ns after it, so 1 ns is a safe earliest arrival.
set_input_delay -clock clk -clock_fall -max 61 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp]

# Reset, run and test mode come from the chip's registers on the same clock. The latest allows
# generously for a register, a buffer and wire across the chip at the slow corner, and the earliest
# is a kit register's clock-to-output at the fast corner.
set_input_delay -clock clk -max 10 $data_inputs
set_input_delay -clock clk -min 0.2 $data_inputs

# The DAC and the extension unit must settle within 100 ns, before the strobe on the falling
# edge, and a buf_2 lies on the way. The logic therefore has 24 ns from the rising edge.
set_output_delay -clock clk -clock_fall -max 101 $analog_outputs
set_output_delay -clock clk -clock_fall -min 0 $analog_outputs

# the code goes to the chip's registers on the next rising edge, with wire and setup in 10 ns
set_output_delay -clock clk -max 10 $chip_outputs
set_output_delay -clock clk -min 0 $chip_outputs
