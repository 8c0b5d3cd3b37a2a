# at_mean_arrival: port budgets count from the clock's mean arrival at its
# registers once the tree is built ('signoff help timing')
source /opt/signoff/sdc.tcl

# clocks

# reference clock, 32 MHz
create_clock -name refclk -period 31.25 [get_ports refclk]

# carrier / 16. The band reaches about 2.80 GHz at the fast, cold corner
# (code 0, tuning at 1.6 V), 175 MHz; 5.55 ns (180 MHz) keeps some margin.
create_clock -name fdiv -period 5.55 [get_ports fdiv]

# least hold and setup uncertainty
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports

set clock_ports [get_ports {refclk fdiv}]
set data_inputs [get_ports {en ovr code_ovr[*] target[*] short_window}]
set all_outputs_ [get_ports {code[*] done count[*] decided window}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_inputs
set_load 0.010 $all_outputs_

# en, ovr, code_ovr, target and short_window are quasi-static configuration or
# asynchronous controls, timed against refclk: they change between 0.1 ns and
# a fifth of the period (6.25 ns) after its edge. The outputs go to refclk
# logic outside, with the same fifth of the period for themselves.
set outside [at_mean_arrival refclk]
set_input_delay {*}$outside -max 6.25 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 6.25 $all_outputs_
set_output_delay {*}$outside -min 0.0 $all_outputs_

# crossings
# refclk and fdiv are unrelated. They are not declared asynchronous, which
# would leave every path between them unchecked. Each crossing is stated here.

# Two-flop synchroniser, window (refclk) into the fdiv domain: the first stage
# may go metastable, gate_sync is its second stage.
set_false_path -from [get_clocks refclk] -to [get_pins gate_meta*/D]

# Two-flop synchroniser, gate_sync (fdiv) back into the refclk domain: the
# first stage may go metastable, ack_sync is its second stage.
set_false_path -from [get_clocks fdiv] -to [get_pins ack_meta*/D]

# Reset release synchroniser: run_n = en & ~ovr releases en_meta at any time
# (its D is tied high), en_sync is its second stage.
set_false_path -to [get_pins en_meta*/RESET_B]

# The 13-bit count fcount (fdiv) reaches count, count_first and, through the
# comparisons, code_reg (refclk) by the handshake alone, without a
# synchroniser. The window closes, its fall passes back through gate_meta,
# gate_sync, ack_meta and ack_sync, and the readback waits at least three
# refclk cycles after the close, so fcount has been still for at least one
# refclk cycle (31.25 ns) when it is read. Timed as a synchronous path, the
# timer would relate the 31.25 ns and 5.55 ns clocks and find launch-to-capture
# gaps of about 0.05 ns that no repair can meet. A bound on the data path
# alone (clock to Q, the comparisons and setup), 10 ns, a third of that
# window, leaves the read at least 21 ns of margin whatever the two clocks'
# phase; hold cannot fail on a bus that is still.
set_max_delay 10.0 -ignore_clock_latency -from [get_cells fcount*] -to [get_clocks refclk]
set_false_path -hold -from [get_cells fcount*] -to [get_clocks refclk]

# run_n also resets the fdiv domain asynchronously. Its release reaches the
# fdiv registers while window is low, so they reload their reset values for
# cycles after it whatever the fdiv edge: no fdiv edge is related to it. Its
# recovery is bounded from the ports, input delay included, and its removal
# excepted, in place of the meaningless refclk-to-fdiv relation.
set fdiv_registers [get_cells {gate_meta* gate_sync* gate_last* fcount*}]
set_max_delay 12.0 -ignore_clock_latency -from [get_ports {en ovr}] -to $fdiv_registers
set_false_path -hold -from [get_ports {en ovr}] -to $fdiv_registers
