register wrapper: decisions raised and withdrawn around the routed register's two deadlines
.param vdd=1.2
.include register.spice

* Rising clk edges cross half the supply at 1.025 ns + k * 2 ns, the falling ones 1 ns later.
vsupply vin 0 {vdd}
vclock clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vreset rst_n 0 pwl(0 0 2.5n 0 2.55n {vdd})

* Times after the rising edge, at half the supply: the flip-flops take a decision until 0.527 ns,
* the clock gate until 0.564 ns.
* up: raised at 0.3 ns (cycle 1), withdrawn at 0.546 ns (cycle 3), raised at 0.546 ns (cycle 4),
* withdrawn at 0.7 ns (cycle 5)
vup up 0 pwl(0 0 3.300n 0 3.350n {vdd} 7.546n {vdd} 7.596n 0 9.546n 0 9.596n {vdd} 11.700n {vdd} 11.750n 0)
* down: the same in cycles 7, 8, 9 and 10
vdown down 0 pwl(0 0 15.300n 0 15.350n {vdd} 17.546n {vdd} 17.596n 0 19.546n 0 19.596n {vdd} 21.700n {vdd} 21.750n 0)

xregister vin 0 clk rst_n up down on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 register

.control
set num_threads=1
tran 1p 26n 0 2p
set wr_singlescale
set wr_vecnames
wrdata timing.txt on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
.endc
.end
