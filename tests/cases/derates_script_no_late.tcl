# ============================================================================
# derates_script_no_late.tcl : derate script with an early line left alone
# ============================================================================
# Test input for tests/test_scriptcheck.py. The early line of u1 on line 8
# has no late line after it.

# u1 sg13g2_nand2_1: depth 4, distance 200 um, ratio 1.000000, table late 1.1250390359 early 0.8749609641
set_timing_derate -early -cell_delay 0.8749609641 [get_cells {u1}]
# u2 sg13g2_inv_8: depth 8, distance 800 um, ratio 1.000000, table late 1.0900631501 early 0.9099368499
set_timing_derate -early -cell_delay 0.9099368499 [get_cells {u2}]
set_timing_derate -late -cell_delay 1.0900631501 [get_cells {u2}]
