# Clock tree on the gated net only, with one buffer ahead of the gate

# The stock tree also balances the enable latch against the flip-flops, which puts two buffers
# ahead of the gate and leaves on[15:0] 0.14 ns late at the slow corner. The gating check needs
# only about 0.03 ns of delay there and the flip-flops' data setup about 0.07 ns, so one buf_1
# (about 0.09 ns) is placed by hand and the tree is built below the gate alone.
set gated [get_full_name [lindex [get_nets -of_objects [get_pins */CLK]] 0]]
set gate [get_cells -of_objects [get_pins -of_objects [get_nets $gated] -filter "direction == output"]]
set gate_clock [get_pins [get_full_name $gate]/A]
puts "clock gate [get_full_name $gate], gated net $gated"
insert_buffer -buffer_cell sg13g2_buf_1 -net clk -load_pins $gate_clock \
  -buffer_name gate_delay -net_name clk_gate_delayed

set ::env(CTS_ARGS) "-sink_clustering_enable -repair_clock_nets -sink_clustering_size 8\
  -sink_clustering_max_diameter 100 -distance_between_buffers 100\
  -buf_list {sg13g2_buf_8 sg13g2_buf_16} -clk_nets $gated"
