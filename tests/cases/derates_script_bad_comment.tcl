# ============================================================================
# derates_script_bad_comment.tcl : derate script with an unreadable comment
# ============================================================================
# Test input for tests/test_scriptcheck.py. Line 6 has no cell name.

# u1: depth 4, distance 200 um, ratio 1.000000, table late 1.1250390359 early 0.8749609641
set_timing_derate -early -cell_delay 0.8749609641 [get_cells {u1}]
set_timing_derate -late -cell_delay 1.1250390359 [get_cells {u1}]
