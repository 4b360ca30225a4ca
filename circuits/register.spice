* register: shift_register under d_cosim, with bridges to and from the analog nets

.subckt register vin vss clk rst_n up down on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15

* Inputs
* Every bridge slices at half the supply, where the flow times its arrivals, so the edges add no
* delay of their own and only the bridges' delays below set the deadlines.
aclock [rst_n clk] [d_rst_n d_clk] register_clock
.model register_clock adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)

* d_cosim would take up and down right up to the falling clk edge, 1 ns after the deciding edge,
* but the routed register needs them 0.565 ns after it at its clock gate and 0.527 ns after it
* at its flip-flops (flow bench: input delay plus gating or data setup slack). Each decision
* therefore enters twice, delayed by 0.436 and 0.473 ns beyond the clock bridge's 20 ps, so a
* decision that misses either deadline misses it here too. flow.deadline_margin_ns checks these
* delays against the routed register on every sign-off run.
agate [up down] [d_up_gate d_down_gate] register_gate
.model register_gate adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=456p fall_delay=456p)
anext [up down] [d_up d_down] register_next
.model register_next adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=493p fall_delay=493p)

* Logic
* d_cosim takes index 0 of a vector as its most significant bit, so the outputs run from on15 down.
* Its output delay (1 ns unless set) is the routed register's worst delay from the falling clk edge
* to on[15:0], slow corner with the 5% derate: 0.917 ns from `make flow` (OR_SEED 1), which the
* flow bench prints again as flow.clock_to_output_ns on every sign-off run.
alogic [d_rst_n d_clk d_up_gate d_down_gate d_up d_down] [d_on15 d_on14 d_on13 d_on12 d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0] register_logic
.model register_logic d_cosim(simulation="$ROOT/build/rtl/register_cosim.so" delay=0.917n)

* Outputs
aout [d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13 d_on14 d_on15] [on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15] register_out
.model register_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)

.ends register
