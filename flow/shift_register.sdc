# Timing constraints for the thermometer register

# 500 MHz. The comparators decide on the rising edge and the register shifts on the falling edge.
create_clock -name clk -period 2.0 [get_ports clk]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. Each on[k] drives one unit inverter, about 10 fF with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {up down}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_load 0.01 [get_ports {on[*]}]

# Comparator decisions come at most 0.5 ns after the rising edge (decision_time row). Their output
# latches hold through the low phase, and the earliest change is put below the fastest decision
# seen on the edges bench (0.17 ns).
set_input_delay -max 0.5 -clock clk [get_ports {up down}]
set_input_delay -min 0.1 -clock clk [get_ports {up down}]

# A unit must switch before the next rising edge, 1 ns after the falling one, and its inverter
# and gate take up to 0.08 ns of that, so on[15:0] gets 0.92 ns from the falling edge at the clk port.
set_output_delay -max 0.08 -clock clk [get_ports {on[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {on[*]}]

# rst_n is asynchronous and is released well away from the falling edge, so it is not timed
# against clk. Its path is bounded to 1 ns instead, recovery time included.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
