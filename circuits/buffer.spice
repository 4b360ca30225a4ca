* Adaptive NMOS source follower driving the pass gate
.subckt buffer vin vss in gate nbias

* follower
* Bulk tied to source: the device sits in its own isolated p-well.
xmf vin in gate gate sg13_lv_nmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ lowest V_t length, wide for a small V_GS at the gate ceiling

* fixed sink
* It sets the slew of the pass gate at light load. A quarter of this made the array limit-cycle after the 10 mA step.
xmfix gate nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit, 10 uA

* adaptive sink
xms sense gate vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum-width copy of the pass device, about 1:250 in place
xmd sense sense vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode of the adaptive mirror, long for matching with xma
xma gate sense vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 x, about 30 uA at full analog current, loop gain under 0.2
.ends buffer
