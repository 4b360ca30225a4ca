alnsmc comparator_alone: trip point and decision time of one comparator at the lower dead-zone edge

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/comparator.spice

.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param tper={1/fclk}

* Ramp: three clocks to settle, then 16 mV downward in 80 ns, 0.4 mV a clock
.param span=8m tstart=6n tramp=80n tstop={tstart+tramp}
.param from={vref-dz-span} to={vref-dz+span}
.param overdrive=0
* overdrive of the decision-time run
.param decide=1.2m

* comparator apart from its buffer
vcomp vcomp 0 {vdd}
vbuf vbuf 0 {vdd}

* clock from 50 Ohm with 50 ps edges
vclk clks 0 pulse(0 {vdd} {tper/2} 50p 50p {tper/2-50p} {tper})
rclk clks clk 50

* threshold feed with the top level's 10 pF MIM
vth ths 0 {vref-dz}
rth ths th 2k
cth th 0 1p
xmim th 0 cap_cmim w=81.6u l=81.6u

* The ramp rises through the threshold on inp, with inn held at the threshold. In the
* second run the pulse source swaps inp across the trip point 0.3 ns after every
* rising edge, so that every decision flips the output.
vramp rs rp pwl(0 {from} {tstart} {from} {tstart+tramp} {to})
vswap rp 0 pulse(0 {2*overdrive} {1.5*tper+0.3n} 50p 50p {tper-50p} {2*tper})
rramp rs ramp 0.1
cramp ramp 0 1n

xdut vcomp 0 clk ramp th out comparator
* the top level's buffer and the routed register's input pins and wiring
xbuf outx out vbuf 0 sg13g2_buf_4
xwireoutx outx 0 cparasitic c=31f

.csparam vdd={vdd} vref={vref} dz={dz} tper={tper} tstart={tstart} tstop={tstop} decide={decide}

.save v(clk) v(out) v(outx) v(th) v(ramp) i(vcomp)

.control
set num_threads=1
tran 100p $&tstop 0 20p
rusage time

let half = vdd/2
let period = tper
meas tran tfirst when v(clk)=$&half rise=1

* trip: the input at the deciding edge and one clock earlier
meas tran tout when v(outx)=$&half rise=1 from=$&tstart
let edge = tfirst + floor((tout - tfirst)/period)*period
meas tran vtrip1 find v(ramp) at=$&edge
let edge0 = edge - period
meas tran vtrip0 find v(ramp) at=$&edge0
let trip = (vtrip0 + vtrip1)/2
let trip_error_mv = (trip - (vref - dz))*1e3
meas tran icomp avg i(vcomp) from=$&tstart to=$&tstop
let current_ua = -icomp*1e6
print trip_error_mv current_ua

* Decision time at the buffer output, decide past the trip point just found,
* on alternate sides at alternate clocks. Each time is preset out of range, so
* a missing crossing of the clock or of the output reads as seconds.
let start = trip - decide - 4e-3
let hold = trip - decide
alterparam from = $&start
alterparam to = $&hold
alterparam overdrive = $&decide
alterparam tstart = 2n
alterparam tramp = 0.1n
reset
tran 50p 12.5n
rusage time

let half = vdd/2
let worst = 0
let clock = 3
while clock < 7
  let tclock = -10
  let trise = 10
  meas tran tclock when v(clk)=$&half rise=$&clock
  meas tran trise when v(outx)=$&half rise=1 from=$&tclock
  let worst = max(worst, trise - tclock)
  let clock = clock + 1
  let tclock = -10
  let tfall = 10
  meas tran tclock when v(clk)=$&half rise=$&clock
  meas tran tfall when v(outx)=$&half fall=1 from=$&tclock
  let worst = max(worst, tfall - tclock)
  let clock = clock + 1
end
let decision_ns = worst*1e9
print decision_ns
.endc
.end
