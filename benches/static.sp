alnsmc static: staircase from 0.1 to 10 mA, array frozen on each level, then a slow fall back to 0.1 mA
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
* The supply is up from the operating point and rst_n is released early, since power-up is the regulate bench.
.param supply_up=1 t_ramp=1n t_release=10n t_first=100n t_level=170n t_window=80n t_top={t_first+10*t_level}
.param t_fall=800n t_hold=100n t_stop={t_top+t_fall+t_hold}
.include fixture.spice
* reltol 1e-3 halves the CPU time of the clocked runs; the step at tt moved by 0.01 ns against 1e-4.
* Trapezoidal integration and a 250 ps step limit take another third off: the step moved by at most
* 0.01 ns and 0.02 mV at the five corners against gear and 100 ps.
.option reltol=1e-3 method=trap

* Up in 1 mA levels held for 170 ns, judged over their last 80 ns, then down in a 0.8 us ramp and a last 0.1 mA level.
* The way down hands off with the pass device nearly off, where the analog loop is slowest, so every
* unit must leave exactly once.
iload sink 0 pwl(0 0.1m {t_first} 0.1m {t_first+0*t_level+10n} 1m {t_first+1*t_level} 1m {t_first+1*t_level+10n} 2m {t_first+2*t_level} 2m {t_first+2*t_level+10n} 3m {t_first+3*t_level} 3m {t_first+3*t_level+10n} 4m {t_first+4*t_level} 4m {t_first+4*t_level+10n} 5m {t_first+5*t_level} 5m {t_first+5*t_level+10n} 6m {t_first+6*t_level} 6m {t_first+6*t_level+10n} 7m {t_first+7*t_level} 7m {t_first+7*t_level+10n} 8m {t_first+8*t_level} 8m {t_first+8*t_level+10n} 9m {t_first+9*t_level} 9m {t_first+9*t_level+10n} 10m {t_first+10*t_level} 10m
+ {t_top+t_fall} 0.1m {t_stop} 0.1m)

.csparam vdd={vdd} fclk={fclk} t_window={t_window} t_first={t_first} t_level={t_level} t_top={t_top} t_fall={t_fall} t_stop={t_stop}
.save v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
+ v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)

.control
set num_threads=1
tran 20p $&t_stop 0 250p
set wr_singlescale
set wr_vecnames
wrdata static.txt v(vreg) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15)
echo "vdd $&vdd" > static.params
echo "fclk $&fclk" >> static.params
echo "t_window $&t_window" >> static.params
let level = 0
while level le 10
  let end = t_first + level*t_level
  echo "t_end$&level $&end" >> static.params
  let level = level + 1
end
echo "t_end11 $&t_stop" >> static.params
let fall_end = t_top + t_fall
echo "t_top $&t_top" >> static.params
echo "t_fall_end $&fall_end" >> static.params
rusage time
.endc
.end
