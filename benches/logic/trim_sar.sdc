# CLOCKS
# All three share the window's time base, chip 0 starting at 0. READY rises about 4.1 ns after the BANK edge and
# falls with the end of the strobe.
create_clock -name ready -period 32 -waveform {4.1 16.1} [get_ports ready]
create_clock -name dump -period 32 -waveform {0 1} [get_ports dump]
create_clock -name gate -period 32 -waveform {16 32} [get_ports gate]

# DECISION
# DEC is valid 0.8 ns before READY (the comparator_ready row) and holds until the next strobe, 0.3 ns after the
# following BANK edge, so 28.2 ns after this READY edge.
set_input_delay -clock ready -max 31.2 [get_ports dec]
set_input_delay -clock ready -min 28.2 [get_ports dec]

# TRIM CODE
# The DAC needs the code 4 ns after READY.
set_output_delay -clock ready -max 28 [get_ports {trim[*] cal done}]
set_output_delay -clock ready -min 0 [get_ports {trim[*] cal done}]
set_load 0.02 [all_outputs]

# RESET
# RST_N is released with no relation to any clock. It reaches only the clears of the synchroniser: running cannot
# capture a 1 before armed has seen a DUMP edge, and armed has 16 ns to settle before GATE samples it.
set_false_path -from [get_ports rst_n]

set_input_transition 0.1 [all_inputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
