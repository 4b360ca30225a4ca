* Beta-multiplier bias with start-up
.subckt bias vin vss nbias

* core
xm1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit device of every nbias mirror, 10 uA
xm2 pbias nbias nsrc vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ K = 4 against xm1
xr1 nsrc vss vss rppd w=1u l=40u b=0 $ about 10 kOhm, 9.4 uA at tt
xm3 nbias pbias vin vin sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for matching, 1:1 with xm4
xm4 pbias pbias vin vin sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror of xm3, 1:1

* start-up
* kick sits near vin while the core is dead and pulls pbias down; once nbias rises, xms2 holds kick at vss.
xms1 kick vss vin vin sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, tens of nA
xms2 kick nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks far more than xms1 at any corner
xms3 pbias kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ kick device, off in operation
.ends bias
