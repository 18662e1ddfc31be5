# The flow's clock tree is the block's clock distribution, which the macro also keeps outside its
# divider (the clock input buffer of each channel). Neither divider counts it, so the buffers that
# clock_tree_synthesis put on CLK are taken out again and both flip-flops hang on the CLK port.
set buffers [get_cells clkbuf_*]
if { [llength $buffers] > 0 } {
  remove_buffers $buffers
}
utl::info FLW 3 "post_cts.tcl: [llength $buffers] clock buffers removed"
