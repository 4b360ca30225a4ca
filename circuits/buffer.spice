* Adaptive NMOS source follower driving the pass gate
.subckt buffer vin vss in gate nbias

* follower
* Bulk tied to source: the device sits in its own isolated p-well.
xmf vin in gate gate sg13_lv_nmos w=72u l=0.4u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ 0.4 um: low V_t for the light-load ceiling, short for little gate load on the OTA; 72u for a smaller V_GS at light load

* fixed sink
* It sets the slew of the pass gate at light load. A quarter of this made the array limit-cycle after the 10 mA step.
xmfix gate nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit, 10 uA

* adaptive sink
xms sense gate vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum-width copy of the pass device, about 1:500 in place
xmd sense sense vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode of the adaptive mirror, long for matching with xma
xma gate sense vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 x: deepens the wider follower's V_GS at full analog current, where the range is measured
.ends buffer
