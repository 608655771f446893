# Sequencer constraints
current_design aro_seq

# system clock and ring clocks
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name CLK_A -period 4.0 [get_ports CLK_A]
create_clock -name CLK_B -period 4.0 [get_ports CLK_B]

# Every crossing between the three clocks goes through a two-flop
# synchroniser or samples a count that is static by then, so the
# groups are cut rather than timed.
set_clock_groups -asynchronous -group {clk} -group {CLK_A} -group {CLK_B}

# ring clock edges from the core buffers
set_input_transition 0.3 [get_ports {CLK_A CLK_B}]

# ports against clk
set io_delay 4.0
set clk_inputs [get_ports {rst_n start single pair[*] margin[*] window[*]}]
set_input_delay $io_delay -clock clk $clk_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $clk_inputs]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate every delay by 5% here rather than in a report script, so that
# the flow's repair and its reports see the same margin.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
