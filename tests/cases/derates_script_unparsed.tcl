# ============================================================================
# derates_script_unparsed.tcl : derate script with a foreign command
# ============================================================================
# Test input for tests/test_scriptcheck.py. Line 9 is no derate line.

# u1 sg13g2_nand2_1: depth 4, distance 200 um, ratio 1.000000, table late 1.1250390359 early 0.8749609641
set_timing_derate -early -cell_delay 0.8749609641 [get_cells {u1}]
set_timing_derate -late -cell_delay 1.1250390359 [get_cells {u1}]
set_load 0.01 [get_nets {n1}]
