# Sequencer constraints

current_design sequencer

# Clock
set clk_period 4.4
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
# header_slowdown covers the header's drop of VDDS at a clock edge, which
# slows every cell of the sequencer. It is the worst launch slowdown of one
# MAC's clock edges through the header against a direct supply, at ss at
# -40 C and 125 C and at fs (make header-drop): 2.82 % at ss, -40 C.
set header_slowdown 0.0282
set_timing_derate -early 0.95
set_timing_derate -late [expr {1.05 + $header_slowdown}]

# Port drivers and loads
set inputs [list [get_ports clk] [get_ports rst_n] [get_ports start] [get_ports x*] [get_ports col_mac*]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Column path
# col_in must settle launch_budget after the clock port's edge, and col_mac
# then settles the column's MAC delay later. That delay is the worst of ten
# mismatch samples of the mac bench's pair at ss, -40 C with the footer
# (make mac-mismatch). Both slacks non-negative mean launch <= launch_budget
# and launch_budget + MAC + capture <= period.
set launch_budget 0.72
set column_mac 3.70
set_output_delay -clock clk -max [expr {$clk_period - $launch_budget}] [get_ports col_in*]
set_output_delay -clock clk -min 0.0 [get_ports col_in*]
set_input_delay -clock clk -max [expr {$launch_budget + $column_mac}] [get_ports col_mac*]
# col_mac moves only after col_in, whose earliest change follows the clock
# tree and so differs between corners by more than the hold window. The flow
# repairs both corners against this one value, below the earliest col_in
# change at slow (0.58 ns), and the timing script replaces it with each
# corner's own.
set_input_delay -clock clk -min 0.55 [get_ports col_mac*]

# Host registers on clk, which launch no earlier than a fast flip-flop's clock to output
set_input_delay -clock clk -max 2.0 [list [get_ports start] [get_ports x*]]
set_input_delay -clock clk -min 0.1 [list [get_ports start] [get_ports x*]]
set_output_delay -clock clk -max 2.0 [list [get_ports result*] [get_ports busy] [get_ports done]]
set_output_delay -clock clk -min 0.0 [list [get_ports result*] [get_ports busy] [get_ports done]]

# Reset is asserted at any time and released by the host's synchroniser on clk,
# so only its release is timed, by the recovery and removal checks
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]
