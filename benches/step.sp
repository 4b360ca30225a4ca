alnsmc step: 0.1 to 10 mA with a 1 ns edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
* The supply is up from the operating point and rst_n is released early, since power-up is the regulate bench.
.param supply_up=1 t_ramp=1n t_release=10n t_step=50n t_stop=450n
.include fixture.spice
* reltol 1e-3 halves the CPU time of the clocked runs; the step at tt moved by 0.01 ns against 1e-4.
* Trapezoidal integration and a 250 ps step limit take another third off: the step moved by at most
* 0.01 ns and 0.02 mV at the five corners against gear and 100 ps.
.option reltol=1e-3 method=trap

iload sink 0 pwl(0 0.1m {t_step} 0.1m {t_step+1n} 10m)

.csparam vdd={vdd} vref={vref} dz={dz} t_step={t_step} t_stop={t_stop}
.save v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
+ v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)

.control
set num_threads=1
tran 20p $&t_stop 0 250p
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
echo "vdd $&vdd" > step.params
echo "vref $&vref" >> step.params
echo "dz $&dz" >> step.params
echo "t_step $&t_step" >> step.params
rusage time
.endc
.end
