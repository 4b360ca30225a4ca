* Analog pass device
.subckt pass_device vin gate vreg
xmp vreg gate vin vin sg13_lv_pmos w=104u l=0.13u ng=52 as=20.36p ad=19.76p ps=128.28u pd=123.76u $ 52 fingers: 3.2 units at 0.879 V and ss_hot; 112u left 44.1 deg at ss 1.32 V 0 C once the follower's p-well junction was counted
.ends pass_device
