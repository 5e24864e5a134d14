# derates_slow.sdc : a 1.5 ns edge on a, far slower than the chain's 34 ps and 45 ps
set_input_transition 1.5 [get_ports a]
set_input_transition 0.05 [get_ports b]
set_load 0.005 [all_outputs]
