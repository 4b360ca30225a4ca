alnsmc regulate: power-up at 0.1 mA, then 10 mA, then 5 mA
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param supply_up=0 t_ramp=100n t_release=300n t_end0=500n t_end1=850n t_end2=1200n
.include fixture.spice
* reltol 1e-3 halves the CPU time of the clocked runs; the step at tt moved by 0.01 ns against 1e-4.
* Trapezoidal integration and a 250 ps step limit take another third off: the step moved by at most
* 0.01 ns and 0.02 mV at the five corners against gear and 100 ps.
.option reltol=1e-3 method=trap

* 0.1 mA at power-up, 10 mA after the first phase, 5 mA after the second, 1 ns edges
iload sink 0 pwl(0 0 {t_ramp} 0 {2*t_ramp} 0.1m {t_end0} 0.1m {t_end0+1n} 10m {t_end1} 10m {t_end1+1n} 5m)

.csparam vdd={vdd} vref={vref} dz={dz} fclk={fclk} t_release={t_release} t_end0={t_end0} t_end1={t_end1} t_end2={t_end2}
.save v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
+ v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)

.control
set num_threads=1
tran 20p $&t_end2 0 250p
set wr_singlescale
set wr_vecnames
wrdata regulate.txt v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
echo "vdd $&vdd" > regulate.params
echo "vref $&vref" >> regulate.params
echo "dz $&dz" >> regulate.params
echo "fclk $&fclk" >> regulate.params
echo "t_release $&t_release" >> regulate.params
echo "t_end0 $&t_end0" >> regulate.params
echo "t_end1 $&t_end1" >> regulate.params
echo "t_end2 $&t_end2" >> regulate.params
rusage time
.endc
.end
