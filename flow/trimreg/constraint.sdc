# zq_trim_reg, serial frame in doc/trim_register.rst. Times in ns.
# SCLK runs at 10 MHz at most; it is timed at twice that, 20 MHz.
current_design zq_trim_reg

set clk_period 50.0
set half [expr {$clk_period / 2.0}]

# SCLK rises at 0 and falls at the half period. SLE is timed as a clock that is high while SCLK is low:
# it rises when SCLK falls (25 ns after the rising edge, against 20 ns at least) and falls when SCLK
# next rises, the tightest placement that the frame allows. The latches' hold check then covers the
# shift register moving at the very edge where they close.
create_clock -name sclk -period $clk_period -waveform [list 0 $half] [get_ports SCLK]
create_clock -name sle -period $clk_period -waveform [list $half $clk_period] [get_ports SLE]
set_clock_uncertainty 0.25 [all_clocks]

# SDI and RSTN change 5 to 15 ns after SCLK falls; SDO is sampled at the next rising edge, with 10 ns
# of setup at the receiver
set_input_delay -clock sclk -clock_fall -max 15.0 [get_ports {SDI RSTN}]
set_input_delay -clock sclk -clock_fall -min 5.0 [get_ports {SDI RSTN}]
set_output_delay -clock sclk -max 10.0 [get_ports SDO]
set_output_delay -clock sclk -min 0.0 [get_ports SDO]

# The latched words settle at the trim banks within the SLE pulse
set_output_delay -clock sle -max 0.0 [get_ports {PTRIM[*] GTRIM[*]}]
set_output_delay -clock sle -min 0.0 [get_ports {PTRIM[*] GTRIM[*]}]

set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {SDI RSTN SCLK SLE}]
set_load 0.02 [all_outputs]

# 5 % derate on every delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
