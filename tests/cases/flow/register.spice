* register wrapper with split decision bridges, as circuits/register.spice writes it
.subckt register vin vss clk rst_n up down on0 on1
aclock [rst_n clk] [d_rst_n d_clk] register_clock
.model register_clock adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
agate [up down] [d_up_gate d_down_gate] register_gate
.model register_gate adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=456p fall_delay=0.46n)
anext [up down] [d_up d_down] register_next
.model register_next adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=4.93e-10 fall_delay=493p) $ continued
alogic [d_rst_n d_clk d_up_gate d_down_gate d_up d_down] [d_on1 d_on0] register_logic
.model register_logic d_cosim(simulation="$ROOT/build/rtl/register_cosim.so" delay=0.917n)
aout [d_on0 d_on1] [on0 on1] register_out
.model register_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
.ends register
