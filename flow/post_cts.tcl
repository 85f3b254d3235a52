# PORT BUFFER ON CLK_WORD
# The port goes back behind a buffer of its own, placed at the port, so the tree's root net
# does not drive the outside load.
set block [ord::get_db_block]
set port [$block findBTerm clk_word]
set root_net [$port getNet]
set buffer [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_buf_4] clk_word_port_buffer]
set port_net [odb::dbNet_create $block clk_word_port_net]
$port disconnect
$port connect $port_net
[$buffer findITerm A] connect $root_net
[$buffer findITerm X] connect $port_net

set port_box [$port getBBox]
set core [$block getCoreArea]
set x [expr { min(max([$port_box xMin], [$core xMin]), [$core xMax] - [[$buffer getMaster] getWidth]) }]
set y [expr { min(max([$port_box yMin], [$core yMin]), [$core yMax] - [[$buffer getMaster] getHeight]) }]
$buffer setLocation $x $y
$buffer setPlacementStatus PLACED
global_connect

# TIMING REPAIR
# The stock repair ran without the port's clock, so it runs here on the whole SDC.
set ::clock_tree_built 1
read_sdc $::env(TX_LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
