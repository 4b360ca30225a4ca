alnsmc iq: controller current, settled and frozen at 0.1 mA and at 10 mA
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param t_ramp=100n t_release=300n t_start0=350n t_stop0={t_start0+100/fclk} t_load=600n
.param t_start1=900n t_stop1={t_start1+100/fclk}
.include fixture.spice

iload sink 0 pwl(0 0 {t_ramp} 0 {2*t_ramp} 0.1m {t_load} 0.1m {t_load+1n} 10m)

.csparam vdd={vdd} t_start0={t_start0} t_stop0={t_stop0} t_start1={t_start1} t_stop1={t_stop1}
.save v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
+ v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
+ i(vsupply) i(vload)

.control
set num_threads=1
tran 20p $&t_stop1 0 100p
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(vreg) i(vsupply) i(vload) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
echo "vdd $&vdd" > iq.params
echo "cload 1e-9" >> iq.params
echo "t_start0 $&t_start0" >> iq.params
echo "t_stop0 $&t_stop0" >> iq.params
echo "t_start1 $&t_start1" >> iq.params
echo "t_stop1 $&t_stop1" >> iq.params
rusage time
.endc
.end
