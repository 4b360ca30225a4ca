alnsmc reset: power-up with rst_n low under the largest load allowed in reset
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param supply_up=0 t_ramp=100n t_release=300n t_stop=400n reset_load=2m
.include fixture.spice
* reltol 1e-3 halves the CPU time of the clocked runs; the step at tt moved by 0.01 ns against 1e-4.
* Trapezoidal integration and a 250 ps step limit take another third off: the step moved by at most
* 0.01 ns and 0.02 mV at the five corners against gear and 100 ps.
.option reltol=1e-3 method=trap

* Only the pass device feeds vreg while rst_n is low, so the load in reset is limited to 2 mA.
iload sink 0 pwl(0 0 {t_ramp} 0 {2*t_ramp} {reset_load})

.csparam vdd={vdd} vref={vref} dz={dz} t_release={t_release}
.save v(vreg)

.control
set num_threads=1
tran 20p 400n 0 250p
meas tran vreg_release find v(vreg) at=$&t_release
let margin_mv = (vreg_release - (vref - dz))*1000
echo "margin_mv = $&margin_mv"
rusage time
.endc
.end
