* register wrapper with split bridges, as circuits/register.spice writes it; up and down come first,
* with delays of their own, so that a reading of the first bridge in the file takes the wrong one
.subckt register vin vss clk rst_n up down on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
agate [up down] [d_up_gate d_down_gate] register_gate
.model register_gate adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=456p fall_delay=456p)
anext [up down] [d_up d_down] register_next
.model register_next adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=493p fall_delay=493p)
aclock [rst_n clk] [d_rst_n d_clk] register_clock
.model register_clock adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
alogic [d_rst_n d_clk d_up_gate d_down_gate d_up d_down] [d_on15 d_on14 d_on13 d_on12 d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0] register_logic
.model register_logic d_cosim(simulation="$ROOT/build/rtl/register_cosim.so" delay=1.061n)
aout [d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13 d_on14 d_on15] [on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15] register_out
.model register_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
.ends register
