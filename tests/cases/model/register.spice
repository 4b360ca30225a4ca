* register wrapper with the routed register's delay, as circuits/register.spice writes it
.model register_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p)
.model register_logic d_cosim(simulation="$ROOT/build/rtl/register_cosim.so" delay=1.061n)
.model register_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
