# Sign-off timing of the routed sequencer at one corner

set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set out $::env(TIMING_OUT)

# Load the corner's Liberty and the routed design
read_liberty $::env(TIMING_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Hold col_mac from this corner's earliest col_in change
# The flow repairs both corners in one session against the SDC's single
# minimum, so each corner is judged here against its own col_in flip-flops.
# The column is taken to have no minimum delay.
set first_end [lindex [find_timing_paths -from [all_registers -clock_pins] -to [get_ports col_in*] -path_delay min] 0]
set earliest [get_property [lindex [get_property $first_end points] end] arrival]
set_input_delay -clock clk -min $earliest [get_ports col_mac*]
puts "timing: earliest col_in change at $corner [format %.4f $earliest] ns"

# Stop on anything left untimed
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
  puts "timing: check_setup found untimed paths at $corner"
  exit 1
}

# Write the full reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $out/timing_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 >> $out/timing_$corner.rpt

# Clock edge to col_in settled, from the registers only
set launch_end [lindex [find_timing_paths -from [all_registers -clock_pins] -to [get_ports col_in*] -path_delay max] 0]
set launch [get_property [lindex [get_property $launch_end points] end] arrival]
report_checks -from [all_registers -clock_pins] -to [get_ports col_in*] -path_delay max -digits 4 >> $out/timing_$corner.rpt
report_checks -from [all_registers -clock_pins] -to [get_ports col_in*] -path_delay min -digits 4 >> $out/timing_$corner.rpt

# Latest col_mac arrival before the capture edge that the accumulator accepts
set capture_end [lindex [find_timing_paths -from [get_ports col_mac*] -path_delay max] 0]
set input_delay [get_property [lindex [get_property $capture_end points] 0] arrival]
set period [get_property [get_clocks clk] period]
set capture [expr {$period - $input_delay - [get_property $capture_end slack]}]
report_checks -from [get_ports col_mac*] -path_delay max -digits 4 >> $out/timing_$corner.rpt

# Write the summary
set summary [open $out/timing_$corner.txt w]
puts $summary "corner $corner"
puts $summary "setup_slack [format %.4f [worst_slack -max]]"
puts $summary "hold_slack [format %.4f [worst_slack -min]]"
puts $summary "launch [format %.4f $launch]"
puts $summary "capture [format %.4f $capture]"
close $summary
