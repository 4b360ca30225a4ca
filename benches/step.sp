alnsmc step: 0.1 to 10 mA with a 1 ns edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param t_ramp=100n t_release=300n t_step=450n t_stop=950n
.include fixture.spice

iload sink 0 pwl(0 0 {t_ramp} 0 {2*t_ramp} 0.1m {t_step} 0.1m {t_step+1n} 10m)

.csparam vdd={vdd} vref={vref} dz={dz} t_step={t_step} t_stop={t_stop}
.save v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
+ v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)

.control
set num_threads=1
tran 20p $&t_stop 0 100p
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
