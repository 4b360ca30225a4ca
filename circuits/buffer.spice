* Adaptive NMOS source follower driving the pass gate
.subckt buffer vin vss in gate nbias

* follower
* Bulk tied to source: the device sits in its own isolated p-well.
xmf vin in gate gate sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ lowest V_t length, wide for a small V_GS at the gate ceiling

* fixed sink
* Kept at a quarter of the bias unit: a larger one raises V_GS and lets the pass device leak past 40 uA at ff_hot.
xmfix gate nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2.4 uA at tt

* adaptive sink
xms sense gate vin vin sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum-width copy of the pass device, about 1:250 in place
xmd sense sense vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma gate sense vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 x, 25 uA at full analog current, loop gain under 0.25
.ends buffer
