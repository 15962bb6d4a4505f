# Sequencer constraints

current_design sequencer

# Clock
set clk_period 6.5
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every cell and net by 5 percent both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set inputs [list [get_ports clk] [get_ports rst_n] [get_ports start] [get_ports x*] [get_ports col_mac*]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Column path: 1.5 ns launch, 3.0 ns column, 2.0 ns capture
set_output_delay -clock clk -max 5.0 [get_ports col_in*]
set_output_delay -clock clk -min 0.0 [get_ports col_in*]
set_input_delay -clock clk -max 4.5 [get_ports col_mac*]
# col_mac moves only after col_in, whose earliest change is 0.35 ns after the edge
# at the fast corner, and after a write, which is later still
set_input_delay -clock clk -min 0.3 [get_ports col_mac*]

# Host registers on clk, which launch no earlier than a fast flip-flop's clock to output
set_input_delay -clock clk -max 2.0 [list [get_ports start] [get_ports x*]]
set_input_delay -clock clk -min 0.1 [list [get_ports start] [get_ports x*]]
set_output_delay -clock clk -max 2.0 [list [get_ports result*] [get_ports busy] [get_ports done]]
set_output_delay -clock clk -min 0.0 [list [get_ports result*] [get_ports busy] [get_ports done]]

# Reset is asserted at any time and released by the host's synchroniser on clk,
# so only its release is timed, by the recovery and removal checks
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# x is valid at the edge that samples start and held while busy, and col_in
# passes it only while busy, so x has two cycles to reach the column.
set_multicycle_path 2 -setup -from [get_ports x*] -to [get_ports col_in*]
set_multicycle_path 1 -hold -from [get_ports x*] -to [get_ports col_in*]
