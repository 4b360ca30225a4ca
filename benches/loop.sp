alnsmc loop: analog loop gain and range from 0.04 mA to full analog current, array frozen at zero units
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.include ../circuits/analog_loop.spice
.include ../circuits/power_array.spice

vsupply vin 0 {vdd}

* reference, as an on-chip ladder would feed it
vreference reference 0 {vref}
rreference reference vref 2k
creference vref 0 1p

* analog loop, broken at its sense input: a gate, so the break loads nothing
xloop vin 0 vreg sense vref analog_loop

* loop break: closed at DC, open at AC
lbreak vreg sense 1e9
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

* power array frozen at zero units
xarray vin 0 vreg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 power_array

* load: 1 nF with 50 mOhm and a DC current
resr vreg cap 50m
cload cap 0 1n
iload vreg 0 dc 0.1m

* one power unit for scale, held at V_REF
vunit_on unit_on 0 dc 0
xunits vin 0 unit_out unit_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 power_array
vunit unit_out 0 {vref}

* At the heaviest loads the ideal sink also balances the pass device with vreg far below ground,
* so every operating point starts its search from the regulated level.
.nodeset v(vreg)={vref} v(sense)={vref}

.csparam supply={vdd} v_ref={vref} half_window={dz}

.control
set num_threads=1
let unit_off = 0
let unit_on = 0
let full = -1

* one unit's current, less the leakage of the array with every unit off
op
let const.unit_off = i(vunit)
alter vunit_on dc = $&supply
op
let const.unit_on = i(vunit)
alter vunit_on dc = 0

* Full analog current is the load that pulls vreg down to the lower dead-zone edge. The range
* is the load that pulls it to 4 mV above that edge, where the loop offset at 3 sigma would leave it.
dc iload 0 30m 20u
let edge = v_ref - half_window
let range_edge = edge + 4m
let full = -1
let range = -1
let light = -1
meas dc full when v(vreg)=edge fall=1
meas dc range when v(vreg)=range_edge fall=1
meas dc light find v(vreg) at=0.1m
if full < 0
  echo "error: vreg never reaches the lower dead-zone edge"
  quit 1
end
if range < 0
  echo "error: vreg never reaches 4 mV above the lower dead-zone edge"
  quit 1
end
let unit = const.unit_on - const.unit_off
let const.full = full
let full_ma = full*1e3
let range_ma = range*1e3
let unit_ma = unit*1e3
let range_units = range/unit
let light_mv = (light - v_ref)*1e3
echo "full_ma = $&full_ma"
echo "range_ma = $&range_ma"
echo "unit_ma = $&unit_ma"
echo "range_units = $&range_units"
echo "light_mv = $&light_mv"

* Results live in the const plot, since every ac run opens a plot of its own.
setplot const
let loads = vector(9)
let loads[0] = 0.04e-3
let loads[1] = 0.1e-3
let loads[2] = 0.3e-3
let loads[3] = 1e-3
let loads[4] = 0.25*full
let loads[5] = 0.5*full
let loads[6] = 0.75*full
let loads[7] = 0.9*full
let loads[8] = full
set wr_singlescale
set wr_vecnames

let k = 0
let pm_worst = 1000
let fu_worst = 0
let fu_max = 0
let ota_pole = 1e15
let gate_pole = 1e15
let misses = 0
let fu_full = 0
let vreg_op = 0
let load = 0

* loop gain over the load range, light to full
while k < length(loads)
  let const.load = loads[k]
  alter iload dc = $&load
  op
  let const.vreg_op = v(vreg)

  ac dec 40 1e3 1e10
  let loop_gain = -v(vreg)/v(sense)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let ota_db = db(v(xloop.amp)/v(sense))
  let ota_3db = ota_db[0] - 3
  let gate_db = db(v(xloop.gate)/v(xloop.amp))
  let gate_3db = gate_db[0] - 3
  let fu = -1
  let phase = -1000
  let pole = -1
  let gpole = -1
  meas ac fu when loop_db=0 fall=1
  meas ac phase find loop_phase at=fu
  meas ac pole when ota_db=ota_3db fall=1
  meas ac gpole when gate_db=gate_3db fall=1
  if fu < 0
    let const.misses = const.misses + 1
  end
  let pm = 180 + phase
  if k = 0
    wrdata loop_light.txt loop_db loop_phase
    echo "light $&load" > loop.params
  end
  if k = length(loads) - 1
    let const.fu_full = fu
    wrdata loop_full.txt loop_db loop_phase
    echo "full $&load" >> loop.params
  end

  echo "point: load $&load A, vreg $&vreg_op V, fu $&fu Hz, pm $&pm deg, OTA pole $&pole Hz, gate pole $&gpole Hz"

  if pm < const.pm_worst
    let const.pm_worst = pm
    let const.fu_worst = fu
  end
  if fu > const.fu_max
    let const.fu_max = fu
  end
  if pole < const.ota_pole
    let const.ota_pole = pole
  end
  if gpole < const.gate_pole
    let const.gate_pole = gpole
  end
  let const.k = k + 1
end

* results
let fu_mhz = const.fu_worst/1e6
let fu_full_mhz = const.fu_full/1e6
let fu_max_mhz = const.fu_max/1e6
let ota_pole_mhz = const.ota_pole/1e6
let gate_pole_mhz = const.gate_pole/1e6
if const.misses = 0
  echo "pm_deg = $&const.pm_worst"
else
  echo "error: loop gain never crosses unity at $&const.misses load points"
end
echo "fu_mhz = $&fu_mhz"
echo "fu_full_mhz = $&fu_full_mhz"
echo "fu_max_mhz = $&fu_max_mhz"
echo "ota_pole_mhz = $&ota_pole_mhz"
echo "gate_pole_mhz = $&gate_pole_mhz"
rusage time
.endc
.end
