# ============================================================================
# path_report.tcl : writes path_report.json and path_report.txt for the tests
# ============================================================================
# Run from the project's root after `derate path-check --worst 3 --library lib/sg13g2_derate_tt.lib`,
# with NETLIST set to the mapped adder_multiplier.v of that run.

read_liberty lib/sg13g2_derate_tt.lib
read_verilog $::env(NETLIST)
link_design adder_multiplier
read_sdc designs/adder_multiplier.sdc

set ends [get_ports {sum[3] product[6] product[1]}]
set fields {slew cap input_pins}
report_checks -path_delay max -to $ends -group_path_count 3 -endpoint_path_count 1 -fields $fields \
    -format json > tests/cases/path_report.json
set header [open tests/cases/path_report.txt w]
puts $header "Written by tests/cases/path_report.tcl (OpenSTA 3.1) from lib/sg13g2_derate_tt.lib. Regenerate, never edit."
close $header
report_checks -path_delay max -to $ends -group_path_count 3 -endpoint_path_count 1 -fields $fields \
    -format full -digits 6 >> tests/cases/path_report.txt
exit
