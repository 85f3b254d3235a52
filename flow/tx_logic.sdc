# CLOCKS
create_clock -name ck312 -period 3.2 [get_ports ck312]

# Synthesis merges the word-clock register into the divider and renames the AND gate after
# it, so the gate is found from the enable register's kept net. The divided clock lives on the
# gate, because the tree builder crashes on one created at a register's own output.
set word_gate_output [get_pins -of_objects [get_cells -of_objects [get_pins -of_objects [get_nets word_clock_enable] -filter "direction == input"]] -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports ck312] -divide_by 4 $word_gate_output
create_generated_clock -name clk_word_port -source $word_gate_output -combinational [get_ports clk_word]

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# HOST WORD
# The host launches word_in from the clk_word it receives and it is captured one word period
# later. Its clock-to-out and the board flight both ways take at most half of the 12.8 ns period
# and at least 1 ns.
set_input_delay -clock clk_word_port -max 6.4 [get_ports {word_in[*]}]
set_input_delay -clock clk_word_port -min 1.0 [get_ports {word_in[*]}]

# SLICE WORDS
# tx_ser84 captures d on ck312 at clock tap B0, 0.15 ns (fast) to 0.28 ns (slow) after the tx_top
# pin. tb_ser84's edge search (make ser84-window) decodes every bit with every held node near
# its rail for a launch from 0.323 ns (slow, the latest earliest edge of the three corners and
# two crossings) to 3.275 ns (fast, the earliest latest edge) after the pin's ck312 edge. Each
# bound keeps 0.2 ns of that window back, for the ck312 skew between the logic's port and the
# tx_top pin, which the top level sets and no bench has, and for d's routed edges, whose rate
# differs from the bench's 40 ps ramp (about 18 ps at fast and 45 ps at slow, 20 to 80 %). The
# Liberty corners (1.08 V slow, 1.32 V fast) lie outside the lane's own supplies (1.14 V,
# 1.26 V), which only adds to both checks.
set_output_delay -clock ck312 -max 0.13 [get_ports {d[*]}]
set_output_delay -clock ck312 -min -0.53 [get_ports {d[*]}]

# REGISTER PORT
# The host drives the register port on ck312. Every input is registered at the port, and a
# read returns two ck312 edges after its address (registered address, then registered mux),
# so reg_read_data leaves from flops. The host's clock-to-out and flight take up to 1.0 ns,
# about a third of the cycle, each way.
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock ck312 -max 1.0 $register_inputs
set_input_delay -clock ck312 -min 0.3 $register_inputs
set_output_delay -clock ck312 -max 1.0 [get_ports {reg_read_data[*]}]
set_output_delay -clock ck312 -min 0.0 [get_ports {reg_read_data[*]}]

# CALIBRATION
# The trim codes and comparator selects feed analog blocks that no clock samples. The logic
# changes them at least 16 cycles before the comparator's next strobe, so one ck312 cycle from
# the port edge bounds their skew.
set analog_controls [get_ports {zpu[*] zpd[*] cal_en cal_sel[*] tap_sel[*] cmp_swap}]
set_output_delay -clock ck312 -max 0.0 $analog_controls
set_output_delay -clock ck312 -min 0.0 $analog_controls

# STROBE
# cmp_clk must leave the logic by 2.2 ns after the ck312 port edge that raises it. tx_cmp
# decides within 2.65 ns of its clock pin at 1 mV (tb_cmp at slow, 2.36 ns at ss, 1.14 V,
# -40 C), so cmp_out reaches the logic by 4.85 ns, which is 1.65 ns after the next edge, and
# the decision flops load it on the edge after that.
# tb_cmp drives its clock pin through 1 kohm and loads cmp_out with 5 fF, and the routes between
# the logic and tx_cmp in tx_top are not in these figures.
set_output_delay -clock ck312 -max 1.0 [get_ports cmp_clk]
set_input_delay -clock ck312 -max 1.65 [get_ports cmp_out]

# cmp_out changes only after a strobe, so never sooner than the strobe leaves. The strobe's
# floor of 0.5 ns is there only to give cmp_out's hold check that start.
set_output_delay -clock ck312 -min -0.5 [get_ports cmp_clk]
set_input_delay -clock ck312 -min 0.5 [get_ports cmp_out]

# RESET
# rst_n is asynchronous: it clears the two-flop synchroniser at once and is released through
# it, so only a bound of one cycle is kept and its removal is not timed. The input delay of 0
# only gives the port the clock that the bound counts from.
set_input_delay -clock ck312 0.0 [get_ports rst_n]
set_max_delay 3.2 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The synchronised reset also clears the 64 host-word registers on clk_word. clk_word is held
# low by the same reset and first rises two ck312 cycles after the release, so the removal
# check against a coincident clk_word edge is false. Timed with both Liberty corners loaded it
# showed an invented miss, and its repair put a delay gate into the reset net that broke
# recovery at slow.
set_false_path -hold -from [get_clocks ck312] -to [all_registers -clock clk_word -async_pins]
