* Clocked comparator: StrongARM latch, isolating buffers and NAND SR latch

.subckt comparator vin vss clk inp inn out

* wire loads
xwclk clk vss cparasitic c=5f
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f

* Weak tail on purpose: it holds the tail node up, so the input pair stays in
* weak inversion and saturation while the latch resolves. A full-size switch
* let the latch pairs decide alone (about 10 mV sigma).
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak tail, keeps the pair integrating while the latch resolves

* input pair, 8 um2 each for about 2 mV sigma; W/L of 128 for high gm/Id
xinp dp inp tail vss sg13_lv_nmos w=32u l=0.25u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ 8 um2 for about 2 mV sigma, short for gm/Id and a fast edge
xinn dn inn tail vss sg13_lv_nmos w=32u l=0.25u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ equal to xinp

* NMOS latch pair, 1 um2 each to keep its offset small
xlatp on op dp vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 1 um2 each, latch offset about 2 mV sigma
xlatn op on dn vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ equal to xlatp

* PMOS latch pair
xlpp on op vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum length for fast regeneration
xlpn op on vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xlpp

* precharge
xpon on clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, resets the node well inside the 1 ns low phase
xpop op clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xpon
xpdp dp clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the pair drain, equal to xpon
xpdn dn clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xpdp

* Buffers between latch and SR latch. The NAND inputs load on and op by an
* amount that follows the stored state, which gave over 10 mV of hysteresis
* when they were driven directly.
xbn1 onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small equal load on the latch node
xbp1 onb on vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xbn1
xbn2 ons onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the SR latch input
xbp2 ons onb vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xbn2
xbn3 opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of xbn1 on the other side
xbp3 opb op vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xbn3
xbn4 ops opb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of xbn2 on the other side
xbp4 ops opb vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xbn4

* SR latch: on low sets out, op low clears it
xsp1 out ons vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND pull-up, drives one sg13g2_buf_1
xsp2 out outb vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xsp1
xsn1 out ons sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND stack, equal to the pull-ups
xsn2 sn outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xsn1
xrp1 outb ops vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second NAND, equal to the first
xrp2 outb out vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xrp1
xrn1 outb ops rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xsn1
xrn2 rn out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xsn1

.ends comparator
