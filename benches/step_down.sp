alnsmc step down: 10 to 0.1 mA with a 1 ns edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
* The supply is up from the operating point and rst_n is released early, since power-up is the regulate bench.
* The operating point is taken at 0.1 mA, where the analog loop alone holds vreg. An operating point at 10 mA
* would pull vreg far below the window through the ideal sink, so the load instead steps up at t_up, as in
* the step bench, and the array climbs to its 10 mA setting well before t_step.
.param supply_up=1 t_ramp=1n t_release=10n t_up=20n t_step=250n t_stop=2250n
.include fixture.spice
* reltol 1e-3 halves the CPU time of the clocked runs; the step at tt moved by 0.01 ns against 1e-4.
* Trapezoidal integration and a 250 ps step limit take another third off: the step moved by at most
* 0.01 ns and 0.02 mV at the five corners against gear and 100 ps.
.option reltol=1e-3 method=trap

iload sink 0 pwl(0 0.1m {t_up} 0.1m {t_up+1n} 10m {t_step} 10m {t_step+1n} 0.1m)

.csparam vdd={vdd} vref={vref} dz={dz} t_up={t_up} t_step={t_step} t_stop={t_stop}
.save v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
+ v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)

.control
set num_threads=1
tran 20p $&t_stop 0 250p
set wr_singlescale
set wr_vecnames
wrdata step_down.txt v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
echo "vdd $&vdd" > step_down.params
echo "vref $&vref" >> step_down.params
echo "dz $&dz" >> step_down.params
echo "t_up $&t_up" >> step_down.params
echo "t_step $&t_step" >> step_down.params
rusage time
.endc
.end
