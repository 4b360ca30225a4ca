* analog_loop as merged before the junction was added: Magic drops the p-well junction
.subckt analog_loop vin vss vreg vsense vref
X0 mirror mirror vin vin sg13_lv_pmos w=80u l=0.5u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u pre_layout=0
X1 vin gate vreg vin sg13_lv_pmos w=120u l=0.13u ng=60 ad=24p as=22.8p pd=152u ps=142.8u pre_layout=0
X2 amp mirror vin vin sg13_lv_pmos w=80u l=0.5u ng=20 ad=15.2p as=15.2p pd=87.6u ps=87.6u pre_layout=0
X7 amp vref xota_tail vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=12.16p pd=70.08u ps=70.08u pre_layout=0
X10 vss nbias xota_tail vss sg13_lv_nmos w=24u l=1u ng=12 ad=5.16p as=4.56p pd=33.16u ps=28.56u pre_layout=0
X12 vin vss xbias_kick vin sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u pre_layout=0
X15 gate amp vin gate sg13_lv_nmos w=48u l=0.4u ng=12 ad=10.32p as=9.12p pd=61.16u ps=52.56u pre_layout=0
X18 vss vss vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=4.24p as=78.217p pd=26.12u ps=542.52u pre_layout=0
X19 xbias_nsrc nbias xbias_pbias vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.12p as=1.52p pd=14.12u ps=9.52u pre_layout=0
X32 mirror vsense xota_tail vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u pre_layout=0
X52 vin vin vin vin sg13_lv_pmos w=16u l=0.5u ng=4 ad=4.24p as=123.6p pd=26.12u ps=721.38u pre_layout=0
X55 vss xbuf_sense xbuf_sense vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X67 vss nbias xbias_kick vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X104 nbias xbias_pbias vin vin sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X124 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X129 vin xbias_pbias xbias_pbias vin sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X135 gate xbuf_sense vss vss sg13_lv_nmos w=3.5u l=1u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u pre_layout=0
X141 vss xbias_kick xbias_pbias vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X153 vin gate xbuf_sense vin sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u pre_layout=0
X171 gate nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X178 xbias_nsrc vss vss rppd l=40u w=1u
Cw0 amp gate 9.36445e-15
Cw1 amp mirror 1.18897e-14
Cw2 amp nbias 4.2623e-16
Cw3 amp vin 7.90779e-15
Cw4 amp vref 1.73133e-15
Cw5 amp vsense 6.1197e-16
Cw6 amp vss 5.27843e-15
Cw7 amp xota_tail 3.43109e-15
Cw8 gate mirror 1.94e-18
Cw9 gate nbias 3.2508e-16
Cw10 gate vin 1.65833e-14
Cw11 gate vreg 5.16664e-15
Cw12 gate vss 3.39491e-15
Cw13 gate xbuf_sense 1.05483e-15
Cw14 mirror nbias 7.7597e-16
Cw15 mirror vin 1.98316e-14
Cw16 mirror vref 4.4833e-16
Cw17 mirror vsense 2.03955e-15
Cw18 mirror vss 6.40402e-15
Cw19 mirror xota_tail 3.43001e-15
Cw20 nbias net_1_59_0_56 9.13e-18
Cw21 nbias vin 6.5369e-16
Cw22 nbias vref 6.601e-16
Cw23 nbias vreg 4.24e-18
Cw24 nbias vsense 9.022e-16
Cw25 nbias vss 1.61222e-14
Cw26 nbias xbias_kick 2.7949e-16
Cw27 nbias xbias_nsrc 7.1099e-16
Cw28 nbias xbias_pbias 1.54193e-15
Cw29 nbias xbuf_sense 8.89e-18
Cw30 nbias xota_tail 2.07529e-15
Cw31 net_1_59_0_56 vss 8.82339e-15
Cw32 net_1_59_0_56 xbias_nsrc 2.7728e-16
Cw33 vin vreg 3.94917e-14
Cw34 vin vss 3.2033e-14
Cw35 vin xbias_kick 7.465e-17
Cw36 vin xbias_pbias 2.32491e-15
Cw37 vin xbuf_sense 1.6402e-16
Cw38 vref vsense 1.07841e-15
Cw39 vref vss 5.54333e-15
Cw40 vref xota_tail 3.40773e-15
Cw41 vreg vss 5.75924e-15
Cw42 vreg xbuf_sense 9.8557e-16
Cw43 vsense vss 5.83798e-15
Cw44 vsense xota_tail 2.30925e-15
Cw45 vss xbias_kick 1.57763e-15
Cw46 vss xbias_nsrc 3.65244e-15
Cw47 vss xbias_pbias 2.19716e-15
Cw48 vss xbuf_sense 3.2208e-15
Cw49 vss xota_tail 4.04358e-15
Cw50 xbias_kick xbias_nsrc 6.61e-18
Cw51 xbias_kick xbias_pbias 8.8388e-16
Cw52 xbias_nsrc xbias_pbias 5.1391e-16
Rfloat0 net_1_59_0_56 0 1e15
.ends analog_loop
