* Clocked comparator: resistor-loaded preamplifier, StrongARM latch, output latch

.subckt comparator vin vss clk inp inn out

* Preamplifier. It keeps the latch's input pair, whose kick shifted both edges
* by about 2 mV, off the threshold net, and its gain divides the latch offset.
* The resistor tail and loads hold the gain between 4.6 and 6.6 at the five
* corners without a bias line.
xrtail1 ptail tmid vss rppd w=0.5u l=13.5u $ with xrtail2 about 48 uA at tt, enough bandwidth to settle a 2.4 mV step within 1.7 ns
xrtail2 tmid vss vss rppd w=0.5u l=13.5u $ second half, so both tail halves sit in the resistor array
xpa an inp ptail vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 30 um2 for 1 mV sigma on the pair, W/L of 120 for a gm/Id near 16 at tt
xpb ap inn ptail vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ equal to xpa
xrla1 vin amid vss rppd w=0.5u l=16u $ 32 um with xrla2, gain 5.8 at tt and 4.6 at ss_hot, where the 0.36 V drop leaves the pair 20 mV above V_DSsat
xrla2 amid an vss rppd w=0.5u l=16u $ halves for the common-centroid array
xrlb1 vin bmid vss rppd w=0.5u l=16u $ equal to xrla1
xrlb2 bmid ap vss rppd w=0.5u l=16u $ equal to xrla2

* StrongARM latch
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ full switch, the preamplifier gain makes a weak tail unnecessary
xinp dp ap tail vss sg13_lv_nmos w=8u l=0.25u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 2 um2, its offset is divided by the preamplifier gain, and l=0.25u has a lower Vt than 0.13u
xinn dn an tail vss sg13_lv_nmos w=8u l=0.25u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ equal to xinp
xlatp on op dp vss sg13_lv_nmos w=2u l=0.25u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 0.25 um for the lowest Vt, since 1.14 V at ss_cold leaves little above Vtn+Vtp. Wider gave no less offset. Two 1 um fingers, drawn ABBA with xlatn
xlatn op on dn vss sg13_lv_nmos w=2u l=0.25u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ equal to xlatp
xlpp on op vin vin sg13_lv_pmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ minimum length for regeneration speed, two 0.5 um fingers drawn ABBA
xlpn op on vin vin sg13_lv_pmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ equal to xlpp

* precharge
xpon on clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the node well inside the 1 ns low phase
xpop op clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xpon
xpdp dp clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the pair drain so that no decision is remembered
xpdn dn clk vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xpdp

* isolating inverters
xbn1 onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on the latch node, low switching point
xbp1 onb on vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um was faster than 0.8 um, which loaded the latch node more
xbn3 opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xbn1
xbp3 opb op vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xbp1

* Output latch. Each output is pulled up straight from its latch node and
* pulled down through the other side's inverter, so a rising output passes one
* gate after the latch and a falling one two. A NAND or NOR latch behind the
* inverters took one or two gates more and missed 0.5 ns at ss_cold.
xset out on vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets out as soon as on falls
xsetb outb onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears outb on the same decision
xclr outb op vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xset, keeps both latch nodes loaded alike
xclrb out opb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xsetb

* keeper
xkn1 out outb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, holds out while the latch precharges
xkp1 out outb vin vin sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, equal to xkn1
xkn2 outb out vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to xkn1
xkp2 outb out vin vin sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to xkp1

.ends comparator
