Dead-zone edges: trip points, threshold kickback and decision time of both comparators

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/comparator.spice

.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param tper={1/fclk}

* Ramp: three clocks to settle, then 32 mV in 80 ns. The middle 16 mV, within
* 8 mV of the threshold, take 64 ns (0.5 mV a clock, so a trip point there is
* known to 0.25 mV), and the 8 mV beyond each end take 8 ns (2 mV a clock, to
* 1 mV). The ramp holds every trip within 16 mV of its threshold, beyond the
* rows' 15 mV: at ff_hot one of the 30 samples lies 8.2 mV off.
.param span=8m outer=16m tstart=6n tramp=80n tout=8n tstop={tstart+tramp}
.param lowfar={vref-dz+outer} lowfrom={vref-dz+span} lowto={vref-dz-span} lowfarto={vref-dz-outer}
.param highfar={vref+dz-outer} highfrom={vref+dz-span} highto={vref+dz+span} highfarto={vref+dz+outer}
.param overdrive=0
* largest time step of the ramp run (see .control)
.param edge_tmax=100p

* supplies, comparators apart from their buffers
vcomp vcomp 0 {vdd}
vbuf vbuf 0 {vdd}

* clock from 50 Ohm with 50 ps edges
vclk clks 0 pulse(0 {vdd} {tper/2} 50p 50p {tper/2-50p} {tper})
rclk clks clk 50

* threshold feeds with the 10 pF MIM of the top level
vthl thls 0 {vref-dz}
rthl thls thl 2k
cthl thl 0 1p
xmiml thl 0 cap_cmim w=81.6u l=81.6u

vthh thhs 0 {vref+dz}
rthh thhs thh 2k
cthh thh 0 1p
xmimh thh 0 cap_cmim w=81.6u l=81.6u

* vreg behind the regulator's 1 nF. The ramp runs outward through each edge.
* The pulse sources stay at zero until the decision-time run, where they swap
* vreg across the trip point 0.3 ns after every rising clock edge. The 0.1 Ohm
* feed settles such a step within 0.5 ns.
vrl rls rlp pwl(0 {lowfar} {tstart} {lowfar} {tstart+tout} {lowfrom} {tstart+tramp-tout} {lowto} {tstart+tramp} {lowfarto})
vrlp rlp 0 pulse(0 {-2*overdrive} {1.5*tper+0.3n} 50p 50p {tper-50p} {2*tper})
rrl rls rl 0.1
crl rl 0 1n

vrh rhs rhp pwl(0 {highfar} {tstart} {highfar} {tstart+tout} {highfrom} {tstart+tramp-tout} {highto} {tstart+tramp} {highfarto})
vrhp rhp 0 pulse(0 {2*overdrive} {1.5*tper+0.3n} 50p 50p {tper-50p} {2*tper})
rrh rhs rh 0.1
crh rh 0 1n

* comparators and their buffers
xlow vcomp 0 clk thl rl up comparator
xhigh vcomp 0 clk rh thh down comparator
xbufl upx up vbuf 0 sg13g2_buf_4
xbufh downx down vbuf 0 sg13g2_buf_4
* the routed register's input pins and wiring
xwireupx upx 0 cparasitic c=31f
xwiredownx downx 0 cparasitic c=31f

.csparam vdd={vdd} vref={vref} dz={dz} tper={tper} tstart={tstart} tstop={tstop} edge_tmax={edge_tmax}

.save v(clk) v(upx) v(downx) v(thl) v(thh) v(rl) v(rh) i(vcomp) i(vbuf)

.control
set num_threads=1
* The ramp run's largest step is 100 ps at the sign-off corners. At ff with
* worst-case passives the first clock edge stops with 'timestep too small' on
* clk unless it is 20 ps, which benches/crossings.toml sets at its corners. At
* tt the 20 ps limit gave the same trips within 0.01 mV and the same decision
* time, and took 45 % more time.
tran 100p $&tstop 0 $&edge_tmax
rusage time

let half = vdd/2
let period = tper
meas tran tfirst when v(clk)=$&half rise=1

* trip: vreg at the deciding edge and one clock earlier
meas tran tlow when v(upx)=$&half rise=1 from=$&tstart
let elow = tfirst + floor((tlow - tfirst)/period)*period
meas tran vlow1 find v(rl) at=$&elow
let elow0 = elow - period
meas tran vlow0 find v(rl) at=$&elow0
let lowtrip = (vlow0 + vlow1)/2
let low_error_mv = (lowtrip - (vref - dz))*1e3

meas tran thigh when v(downx)=$&half rise=1 from=$&tstart
let ehigh = tfirst + floor((thigh - tfirst)/period)*period
meas tran vhigh1 find v(rh) at=$&ehigh
let ehigh0 = ehigh - period
meas tran vhigh0 find v(rh) at=$&ehigh0
let hightrip = (vhigh0 + vhigh1)/2
let high_error_mv = (hightrip - (vref + dz))*1e3

* kickback: deepest dip of each threshold net during the ramp
meas tran klow min v(thl) from=$&tstart to=$&tstop
meas tran khigh min v(thh) from=$&tstart to=$&tstop
let low_kick_mv = (klow - (vref - dz))*1e3
let high_kick_mv = (khigh - (vref + dz))*1e3

* both comparators with their buffers
meas tran icomp avg i(vcomp) from=$&tstart to=$&tstop
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop
let current_ua = -(icomp + ibuf)*1e6

print low_error_mv high_error_mv low_kick_mv high_kick_mv current_ua

* Decision time. A second, short run puts vreg 1.2 mV past this sample's own
* trip point, on alternate sides at alternate clocks, so that every decision
* from the third rising edge on flips both outputs. The 1.2 mV covers the
* 0.25 mV uncertainty of a trip found above within 8 mV of its threshold. Each decision is timed from the
* clock pin's half-supply crossing to the buffer output's, and the worst of
* four decisions of both comparators is printed. Every time is preset out of
* range before its measure, so that a missing crossing, of the clock or of an
* output, reads as seconds.
let lowstart = lowtrip + 1.2e-3 + 4e-3
let lowhold = lowtrip + 1.2e-3
let highstart = hightrip - 1.2e-3 - 4e-3
let highhold = hightrip - 1.2e-3
alterparam lowfar = $&lowstart
alterparam lowfrom = $&lowstart
alterparam lowto = $&lowhold
alterparam lowfarto = $&lowhold
alterparam highfar = $&highstart
alterparam highfrom = $&highstart
alterparam highto = $&highhold
alterparam highfarto = $&highhold
alterparam tout = 0.02n
alterparam overdrive = 1.2e-3
alterparam tstart = 2n
alterparam tramp = 0.1n
reset
tran 50p 12.5n
rusage time

let half = vdd/2
let worst = 0
let edge = 3
while edge < 7
  let tclock = -10
  let tup = 10
  let tdown = 10
  meas tran tclock when v(clk)=$&half rise=$&edge
  meas tran tup when v(upx)=$&half rise=1 from=$&tclock
  meas tran tdown when v(downx)=$&half rise=1 from=$&tclock
  let worst = max(worst, max(tup - tclock, tdown - tclock))
  let edge = edge + 1
  let tclock = -10
  let tup = 10
  let tdown = 10
  meas tran tclock when v(clk)=$&half rise=$&edge
  meas tran tup when v(upx)=$&half fall=1 from=$&tclock
  meas tran tdown when v(downx)=$&half fall=1 from=$&tclock
  let worst = max(worst, max(tup - tclock, tdown - tclock))
  let edge = edge + 1
end
let decision_ns = worst*1e9
print decision_ns
.endc
.end
