* Clocked window comparator: StrongARM latch and NAND SR latch

.subckt comparator vin vss clk inp inn out

* clock and input wiring
xwclk clk vss cparasitic c=5f
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f

* tail
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* input pair, sized for offset (about 2 mV sigma per 12 um2 of gate)
xinp dp inp tail vss sg13_lv_nmos w=8u l=1.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xinn dn inn tail vss sg13_lv_nmos w=8u l=1.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* cross-coupled pairs
xlatp on op dp vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xlatn op on dn vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xlpp on op vin vin sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn op on vin vin sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
xpon on clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpop op clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp dp clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn dn clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch: on low sets out, op low resets it
xsp1 out on vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 out outb vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1 out on sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 sn outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 outb op vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 outb out vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 outb op rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 rn out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
