# CTS skips the word clock net while it drives a port buffer (CTS-0105), which leaves the 64
# host-word registers on the AND gate alone. The buffer goes until the tree is built.
set block [ord::get_db_block]
set port_net [[$block findBTerm clk_word] getNet]
set port_buffers {}
foreach iterm [$port_net getITerms] {
  set instance [$iterm getInst]
  if { [$iterm isOutputSignal] && [string match sg13g2_buf_* [[$instance getMaster] getName]] } {
    lappend port_buffers [get_cells [$instance getName]]
  }
}
if { [llength $port_buffers] != 1 } {
  error "expected one buffer on the clk_word port, found [llength $port_buffers]"
}
remove_buffers $port_buffers

# With the buffer gone the port's generated clock sits on the tree's root net, which the tree
# builder refuses (CTS-0114). It is created again with the rest of the SDC after the tree.
delete_generated_clock [get_clocks clk_word_port]
