alnsmc iq: controller current at 0.1 mA, at the top of the analog range and at 10 mA
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
* The supply is up from the operating point and rst_n is released early, since power-up is the regulate bench.
.param supply_up=1 t_ramp=1n t_release=10n t_start0=50n t_stop0={t_start0+100/fclk}
* The top of the analog range is wherever the first up decision comes, so the load ramps into it:
* quickly to 4 mA, then at 5 uA/ns to 8 mA. The top phase is read from the cycles before the first up.
.param t_load=250n t_slow=300n t_end=1100n i_slow=4m i_end=8m t_settle=50n top_cycles=5
.param t_start1={t_end+200n} t_stop1={t_start1+100/fclk}
.include fixture.spice
* reltol 1e-3 halves the CPU time of the clocked runs; the step at tt moved by 0.01 ns against 1e-4.
* Trapezoidal integration and a 250 ps step limit take another third off: the step moved by at most
* 0.01 ns and 0.02 mV at the five corners against gear and 100 ps.
.option reltol=1e-3 method=trap

iload sink 0 pwl(0 0.1m {t_load} 0.1m {t_slow} {i_slow} {t_end} {i_end} {t_end+1n} 10m)

.csparam vdd={vdd} fclk={fclk} t_start0={t_start0} t_stop0={t_stop0} t_start1={t_start1} t_stop1={t_stop1}
.csparam t_top_open={t_slow+t_settle} t_top_close={t_end} top_cycles={top_cycles}
.save v(vreg) v(vthl) v(xdut.up) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5)
+ v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13)
+ v(xdut.on14) v(xdut.on15) i(vsupply) i(vload)

.control
set num_threads=1
tran 20p $&t_stop1 0 250p
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(vreg) v(vthl) v(xdut.up) i(vsupply) i(vload) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
echo "vdd $&vdd" > iq.params
echo "fclk $&fclk" >> iq.params
echo "cload 1e-9" >> iq.params
echo "t_start0 $&t_start0" >> iq.params
echo "t_stop0 $&t_stop0" >> iq.params
echo "t_start1 $&t_start1" >> iq.params
echo "t_stop1 $&t_stop1" >> iq.params
echo "t_top_open $&t_top_open" >> iq.params
echo "t_top_close $&t_top_close" >> iq.params
echo "top_cycles $&top_cycles" >> iq.params
rusage time
.endc
.end
