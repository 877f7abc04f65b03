# CLOCKS
create_clock -name ref -period 10.0 [get_ports clk]

# DIV is REF in lock, but during the band search the ring may run up to its saturated
# frequency. The mmd bench clocks the divider at 6.3 GHz at most, 263 MHz at N = 24.
create_clock -name div -period 3.8 [get_ports div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk div rst_n wide reg_*}]
set_load 0.02 [all_outputs]

# The register port is driven from REF.
set_input_delay -max 3.0 -clock ref $inputs
set_input_delay -min 0.5 -clock ref $inputs
set_output_delay -max 2.0 -clock ref [all_outputs]
set_output_delay -min 0.0 -clock ref [all_outputs]

# Reset is asserted asynchronously and released through a two-flop synchroniser in each
# domain. Its delay is set only to keep check_setup clean.
set_input_delay 0 -clock ref [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# WIDE leaves the PFD from a flop on REF's falling edge, but that flop samples UP and DN
# activity that runs free of REF outside lock, so WIDE enters a two-flop synchroniser. The
# bound only keeps the first flop near the port, and hold is not checked.
set_input_delay 0 -clock ref [get_ports wide]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports wide]
set_false_path -hold -from [get_ports wide]

# CROSSINGS
# The DIV count crosses in Gray code and the REF flag, activity and missing-REF flags as
# single bits from flops into two-flop synchronisers. A Gray count needs its bits to arrive
# within one DIV period of each other, so every crossing keeps that bound and drops its hold
# check.
set_max_delay 3.8 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks div]
set_max_delay 3.8 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]
