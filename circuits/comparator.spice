* Clocked comparator: resistor-loaded preamplifier, StrongARM latch, output latch

.subckt comparator vin vss clk inp inn out

* Preamplifier. It keeps the latch's input pair, whose kick shifted both edges
* by about 2 mV, off the threshold net, and its gain divides the latch offset.
* The resistor tail and loads hold the gain between 3.9 and 5.5 at the five
* corners without a bias line.
xrtail1 ptail tmid vss rppd w=0.5u l=22u $ with xrtail2 about 24 uA at tt (41 uA with 13.5 um halves), which pays for the larger latch
xrtail2 tmid vss vss rppd w=0.5u l=22u $ second half, so both tail halves sit in the resistor array
xpa an inp ptail vss sg13_lv_nmos w=30u l=0.5u ng=12 as=6.45p ad=5.7p ps=40.18u pd=34.56u $ W/L of 60 keeps weak inversion (V_GS 22 mV below V_t, gm/Id of 26 at tt); 15 um2 gives 1.4 mV sigma on the pair, and half the former 60 um cuts the delay that a ramp sees at an and ap from 0.93 to 0.73 ns at tt (extracted)
xpb ap inn ptail vss sg13_lv_nmos w=30u l=0.5u ng=12 as=6.45p ad=5.7p ps=40.18u pd=34.56u $ equal to xpa
xrla1 vin amid vss rppd w=0.5u l=20u $ 40 um with xrla2, gain 4.8 at tt and 3.9 at ss_hot. At ss_hot and 1.14 V the pair keeps 0.27 V against a V_DSsat of 0.14 V at the high edge
xrla2 amid an vss rppd w=0.5u l=20u $ halves for the common-centroid array
xrlb1 vin bmid vss rppd w=0.5u l=20u $ equal to xrla1
xrlb2 bmid ap vss rppd w=0.5u l=20u $ equal to xrla2

* StrongARM latch
xtail tail clk vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ full switch, 3 um took 20 ps more at tt
xinp dp ap tail vss sg13_lv_nmos w=8u l=0.25u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 2 um2, its offset is divided by the preamplifier gain, and l=0.25u has a lower Vt than 0.13u
xinn dn an tail vss sg13_lv_nmos w=8u l=0.25u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ equal to xinp
xlatp on op dp vss sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 0.25 um for the lowest Vt, since 1.14 V at ss_cold leaves little above Vtn+Vtp. 2.5 um was 11 ps slower at ss_cold
xlatn op on dn vss sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ equal to xlatp
xlpp on op vin vin sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ minimum length for regeneration speed, 2 um was 13 ps slower at ss_hot
xlpn op on vin vin sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ equal to xlpp

* precharge
xpon on clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the node well inside the 1 ns low phase
xpop op clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xpon
xpdp dp clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the pair drain so that no decision is remembered
xpdn dn clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xpdp

* isolating inverters
xbn1 onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on the latch node, low switching point
xbp1 onb on vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 1 um was 4 to 6 ps slower at the slow corners
xbn3 opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xbn1
xbp3 opb op vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ equal to xbp1

* Output latch. Each output is pulled up straight from its latch node and
* pulled down through the other side's inverter, so a rising output passes one
* gate after the latch and a falling one two. A NAND or NOR latch behind the
* inverters took one or two gates more and missed 0.5 ns at ss_cold.
xset out on vin vin sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ sets out as soon as on falls, 2 um was 12 ps slower at ss_cold
xsetb outb onb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u $ clears outb on the same decision
xclr outb op vin vin sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ equal to xset, keeps both latch nodes loaded alike
xclrb out opb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u $ equal to xsetb

* keeper
xkn1 out outb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, holds out while the latch precharges
xkp1 out outb vin vin sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, equal to xkn1
xkn2 outb out vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to xkn1
xkp2 outb out vin vin sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to xkp1

.ends comparator
