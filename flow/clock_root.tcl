# clk62 root buffer

# Move every load of the divider flop's output onto a buffer, so that clk62 can be created on a
# gate after the register.
set clk62_loads [get_pins -of_objects [get_nets clk62_o] -filter "direction==input"]
if {[llength $clk62_loads] == 0} {
  error "clock_root: net clk62_o has no loads"
}
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net clk62_o -load_pins $clk62_loads \
  -buffer_name clk62_buffer

# name the buffer that drives the loads
set clk62_driver [get_pins -of_objects [get_nets -of_objects [lindex $clk62_loads 0]] \
  -filter "direction==output"]
set clk62_inst [[ord::get_db_block] findInst [get_full_name [get_cells -of_objects $clk62_driver]]]
$clk62_inst rename clk62_root
puts "clock_root: clk62 drives [llength $clk62_loads] loads from clk62_root"

# read the constraints again, now with clk62
source $::env(DQ_SDC)
if {[llength [get_clocks -quiet clk62]] == 0} {
  error "clock_root: clk62 was not created"
}
