* Five-transistor OTA, NMOS input pair, with a steered pull-up onto the pass gate
.subckt ota vin vss inp inn out mirror lift nbias

* input pair
* Matched 1:1, so the balance point has no built-in offset. The load line at 0.1 mA is placed by
* the mirror's wide, low V_SG diode node and by the gain, not by a skew.
xm1 mirror inn tail vss sg13_lv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ sixteen 4 um fingers, 32 um2 for about 1.2 mV sigma of offset
xm2 out inp tail vss sg13_lv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ equal to xm1

* mirror
* Wide for a small V_SG: the diode node sits high, near the output's level at light load, and
* leaves xm1 room above the tail at ss_hot.
xm3 mirror mirror vin vin sg13_lv_pmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u $ 32 fingers of 4 um, 8 um per tail unit; 112u left light_load at 20.2 mV at ff_hot
xm4 out mirror vin vin sg13_lv_pmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u $ equal to xm3

* tail
xm5 tail nbias vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ 16 bias units; 12 left 46 deg at ss 1.32 V 0 C, and 18 gained only 0.2 deg more

* steered pull-up
* Near the top of its range the OTA output can no longer lift the follower's V_GS. Once out rises
* above the diode node, this pair steers one bias unit through the 8:7 mirror into the pass gate,
* where it stands in for most of the fixed sink's current. Below the diode node it is off, so the
* sink's full slew and the follower's heavy-load V_GS are untouched.
xm6 pull out ltail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, about 1 fF on out
xm7 vin mirror ltail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xm6: a skew that shifts the threshold up cost 1 mV at light load for 1 deg
xm8 ltail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one bias unit, matched to the buffer's fixed sink
xm9 pull pull vin vin sg13_lv_pmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ eight 1 um fingers
xm10 lift pull vin vin sg13_lv_pmos w=7u l=1u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u $ 7/8 of the unit, so it never outruns the fixed sink. At 0.04 mA the pair is only partly steered: the pull-up gives 67 to 78 % of the fixed sink and the follower keeps 27 to 42 %
.ends ota
