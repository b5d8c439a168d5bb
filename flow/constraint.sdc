# dq_logic timing constraints

# bench phase ph0 and the divided strobe
# rclk comes from the strobe, so it has the frequency of clk250 but no fixed phase to it.
create_clock -name clk250 -period 4 [get_ports clk250_i]
create_clock -name rclk -period 4 [get_ports rclk_i]

# Create clk62 on the root buffer that flow/clock_root.tcl puts after the divider flop, because
# the tree builder fails on a generated clock at a register's own output. The flow sources this
# file again once the buffer is there, so the synthesis copy runs without clk62.
set word_clock_root [get_pins -quiet clk62_root/X]
if {[llength $word_clock_root] > 0} {
  create_generated_clock -name clk62 -source [get_ports clk250_i] -divide_by 4 $word_clock_root
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# hand-off to txser
# txser captures d0..d3 on ph2, 2 ns after ph0, and its order deck sends words launched 0.3 and
# 1.7 ns after ph0 through the channel in order at every corner. So the bits must settle by 1.7 ns
# (4 - 2.3) and hold until 0.3 ns after each clk250 edge at the port.
set tx_bits [get_ports tx_d_o*]
set_output_delay -max 2.3 -clock clk250 $tx_bits
set_output_delay -min -0.3 -clock clk250 $tx_bits
set_load 0.005 $tx_bits

# bits from des24
# des24 launches q0..q3 on rclk falling. Its order deck times them from rclk at the cell's pins:
# 333.4 to 360.0 ps at ss and 171.3 to 194.4 ps at ff (signoff sim of des24_order at commit
# 1ac677f). The dfrtn_1 drive adds its own delay again at the port, which only adds to the
# slow figure, and hold keeps half an rclk period whatever the fast figure.
set rx_bits [get_ports rx_q_i*]
set_input_delay -max 0.36 -clock rclk -clock_fall $rx_bits
set_input_delay -min 0.17 -clock rclk -clock_fall $rx_bits
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtn_1 -pin Q $rx_bits

# register bus, words and codes at clk62
# Match ports by name, so that a port added later falls in here. The bus master runs on clk62_o
# and gets a quarter of a word period each way.
if {[llength $word_clock_root] > 0} {
  set word_inputs {}
  foreach port [all_inputs] {
    set name [get_full_name $port]
    if {![string match clk250_i $name] && ![string match rclk_i $name] && \
        ![string match rx_q_i* $name] && ![string match rst_ni $name] && \
        ![string match zq_cmp_i $name]} {
      lappend word_inputs $port
    }
  }
  set word_outputs {}
  foreach port [all_outputs] {
    set name [get_full_name $port]
    if {![string match tx_d_o* $name] && ![string match clk62_o $name]} {
      lappend word_outputs $port
    }
  }
  set_input_delay -max 4 -clock clk62 -reference_pin [get_ports clk62_o] $word_inputs
  set_input_delay -min 0 -clock clk62 -reference_pin [get_ports clk62_o] $word_inputs
  set_output_delay -max 4 -clock clk62 -reference_pin [get_ports clk62_o] $word_outputs
  set_output_delay -min 0 -clock clk62 -reference_pin [get_ports clk62_o] $word_outputs
  set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $word_inputs
  set_load 0.005 $word_outputs
}

# word hand-offs between clk62 and clk250
# tx_gear loads a word two clk250 cycles after the clk62 edge that launched it, and rx_gear's
# held word reaches the clk62 edge two clk250 cycles after it was taken.
if {[llength $word_clock_root] > 0} {
  set tx_words [get_pins {tx_word_q*/CLK}]
  set_multicycle_path -setup 2 -from $tx_words -to [get_clocks clk250]
  set_multicycle_path -hold 1 -from $tx_words -to [get_clocks clk250]
  set held_words [get_pins {u_rx_gear.hold*/CLK}]
  set_multicycle_path -setup -start 2 -from $held_words -to [get_clocks clk62]
  set_multicycle_path -hold -start 1 -from $held_words -to [get_clocks clk62]
}

# reset
# rst_ni reaches the reset pin of every clk250 and clk62 flop with no synchroniser, and a clk62
# edge reaches its flops 1.5 to 2.5 ns after the clk250 edge it comes from, so one release time
# cannot suit both. Its release is left untimed here, and the logic needs a reset synchroniser
# in each domain to close it.
set_false_path -from [get_ports rst_ni]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_ni]

# ZQ comparator, asynchronous into its synchroniser's first stage
set_false_path -from [get_ports zq_cmp_i]

# FIFO crossings from rclk to clk250
# Each Gray pointer bit must reach its first synchroniser stage within one period, and the
# entry that it announces no later than the pointer, so both are held to 4 ns of data path.
# OpenSTA's -ignore_clock_latency stands for -datapath_only, whose hold waiver is written out.
set pointer_bits [get_pins {u_rx_fifo.u_write_sync.meta_q*/D}]
set entries [get_pins {u_rx_fifo.memory_q*/CLK}]
set_max_delay -ignore_clock_latency 4 -from [get_clocks rclk] -to $pointer_bits
set_false_path -hold -from [get_clocks rclk] -to $pointer_bits
set_max_delay -ignore_clock_latency 4 -from $entries -to [get_clocks clk250]
set_false_path -hold -from $entries -to [get_clocks clk250]

# receive reset release into rclk
# Both flops of the reset synchroniser leave reset together while the second still takes a 0
# from the first, so only the first can go metastable and the reset pins need no timing.
set_false_path -to [get_pins {u_rx_reset_sync.*/RESET_B}]
