* Five-transistor OTA, NMOS input pair
.subckt ota vin vss inp inn out nbias

* input pair
* Short channels keep V_tn high, which keeps the output floor low.
* The inn side is 10/8 wider on purpose. The skew moves the loop's load line down by about 16 mV
* (vreg 0.915 V instead of 0.931 V at 0.1 mA, tt), so the analog range from 0.1 mA up sits inside the dead-zone.
xm1 mir inn tail vss sg13_lv_nmos w=10u l=0.2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five 2 um fingers, diode side
xm2 out inp tail vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four 2 um fingers, output side

* mirror
xm3 mir mir vin vin sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ carries the whole tail with xm1 saturated, so no phase reversal
xm4 out mir vin vin sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ mirror output, equal to xm3

* tail
xm5 tail nbias vss vss sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 12 bias units, 113 uA at tt
.ends ota
