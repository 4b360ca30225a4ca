Dead-zone edges: trip points and threshold kickback of both comparators

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/comparator.spice

.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param tper={1/fclk}

* ramp: 60 ns for the threshold nodes to settle, then 40 mV in 250 ns (0.32 mV a clock)
.param span=20m tstart=60n tramp=250n tstop=320n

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

* vreg ramps outward through each edge, behind the regulator's 1 nF
vrl rls 0 pwl(0 {vref-dz+span} {tstart} {vref-dz+span} {tstart+tramp} {vref-dz-span})
rrl rls rl 10
crl rl 0 1n

vrh rhs 0 pwl(0 {vref+dz-span} {tstart} {vref+dz-span} {tstart+tramp} {vref+dz+span})
rrh rhs rh 10
crh rh 0 1n

* comparators and their buffers
xlow vcomp 0 clk thl rl up comparator
xhigh vcomp 0 clk rh thh down comparator
xbufl upx up vbuf 0 sg13g2_buf_1
xbufh downx down vbuf 0 sg13g2_buf_1

.csparam vdd={vdd} vref={vref} dz={dz} tper={tper} tstart={tstart} tstop={tstop}

.tran 50p {tstop}
.save v(clk) v(up) v(down) v(thl) v(thh) v(rl) v(rh) i(vcomp)
+ v(xlow.on) v(xlow.op) v(xhigh.on) v(xhigh.op)

.control
set num_threads=1
run

let half = vdd/2
let period = tper
meas tran tfirst when v(clk)=$&half rise=1

* trip: vreg at the deciding edge and one clock earlier
meas tran tlow when v(up)=$&half rise=1 from=$&tstart
let elow = tfirst + floor((tlow - tfirst)/period)*period
meas tran vlow1 find v(rl) at=$&elow
let elow0 = elow - period
meas tran vlow0 find v(rl) at=$&elow0
let low_error_mv = ((vlow0 + vlow1)/2 - (vref - dz))*1e3

meas tran thigh when v(down)=$&half rise=1 from=$&tstart
let ehigh = tfirst + floor((thigh - tfirst)/period)*period
meas tran vhigh1 find v(rh) at=$&ehigh
let ehigh0 = ehigh - period
meas tran vhigh0 find v(rh) at=$&ehigh0
let high_error_mv = ((vhigh0 + vhigh1)/2 - (vref + dz))*1e3

let delay_ps = max(tlow - elow, thigh - ehigh)*1e12

* kickback: threshold node when the first latch output crosses vdd/2
let slow = (v(xlow.on) + v(xlow.op) - abs(v(xlow.on) - v(xlow.op)))/2
let shigh = (v(xhigh.on) + v(xhigh.op) - abs(v(xhigh.on) - v(xhigh.op)))/2
let klow = 0
let khigh = 0
let count = 0
let cycle = 35
while cycle < 150
  meas tran kl find v(thl) when slow=$&half fall=$&cycle
  meas tran kh find v(thh) when shigh=$&half fall=$&cycle
  let klow = klow + kl
  let khigh = khigh + kh
  let count = count + 1
  let cycle = cycle + 12
end
let low_kick_mv = (klow/count - (vref - dz))*1e3
let high_kick_mv = (khigh/count - (vref + dz))*1e3

meas tran icomp avg i(vcomp) from=$&tstart to=$&tstop
let current_ua = -icomp*1e6

print low_error_mv high_error_mv low_kick_mv high_kick_mv delay_ps current_ua
rusage time
.endc
.end
