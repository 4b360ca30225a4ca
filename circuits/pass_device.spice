* Analog pass device
.subckt pass_device vin gate vreg
xmp vreg gate vin vin sg13_lv_pmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ six unit widths: loop gm for 11 MHz at ss_hot, 3.2 units at ff_hot from the gate floor, 14 uA leakage at its ceiling
.ends pass_device
