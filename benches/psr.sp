alnsmc psr: supply rejection at 1 MHz, array frozen at the first setting that holds 5 mA inside the dead-zone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.9 dz=0.025 fclk=500e6
.param load=5m
.include ../circuits/analog_loop.spice
.include ../circuits/power_array.spice

* supply, with the disturbance
vsupply vin 0 dc {vdd} ac 1

* reference, as an on-chip ladder would feed it
vreference reference 0 {vref}
rreference reference vref 2k
creference vref 0 1p

xloop vin 0 vreg vreg vref analog_loop

* power array, metered apart from the pass device
* A unit's enable is tied to vin while units_on exceeds its index, and to vss otherwise.
varray vin array_in 0
vunits units_on 0 dc 0
bon0 on0 0 v = v(units_on) > 0.5 ? v(vin) : 0
bon1 on1 0 v = v(units_on) > 1.5 ? v(vin) : 0
bon2 on2 0 v = v(units_on) > 2.5 ? v(vin) : 0
bon3 on3 0 v = v(units_on) > 3.5 ? v(vin) : 0
bon4 on4 0 v = v(units_on) > 4.5 ? v(vin) : 0
bon5 on5 0 v = v(units_on) > 5.5 ? v(vin) : 0
bon6 on6 0 v = v(units_on) > 6.5 ? v(vin) : 0
bon7 on7 0 v = v(units_on) > 7.5 ? v(vin) : 0
bon8 on8 0 v = v(units_on) > 8.5 ? v(vin) : 0
bon9 on9 0 v = v(units_on) > 9.5 ? v(vin) : 0
bon10 on10 0 v = v(units_on) > 10.5 ? v(vin) : 0
bon11 on11 0 v = v(units_on) > 11.5 ? v(vin) : 0
bon12 on12 0 v = v(units_on) > 12.5 ? v(vin) : 0
bon13 on13 0 v = v(units_on) > 13.5 ? v(vin) : 0
bon14 on14 0 v = v(units_on) > 14.5 ? v(vin) : 0
bon15 on15 0 v = v(units_on) > 15.5 ? v(vin) : 0
xarray array_in 0 vreg on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 power_array

* load: 1 nF with 50 mOhm and a DC sink
resr vreg cap 50m
cload cap 0 1n
iload vreg 0 dc {load}

.csparam vref={vref} dz={dz} load={load}

.control
set num_threads=1

* frozen setting: fewest units that put vreg inside the dead-zone
* Loop state lives in the const plot, since every op opens a plot of its own.
let low = vref - dz
let high = vref + dz
let units = -1
let trial = 0
while trial le 16
  alter vunits dc = $&trial
  op
  let level = v(vreg)
  let array_ma = i(varray)*1e3
  echo "setting: units = $&const.trial vreg = $&level array_ma = $&array_ma"
  if level > const.low
    if level < const.high
      let const.units = const.trial
      break
    end
  end
  let const.trial = const.trial + 1
end
if const.units < 0
  echo "error: no setting of 0 to 16 units holds vreg inside the dead-zone"
  quit 1
end

* The pass device must carry the rest of the load, or the loop is out of its range.
let pass_ma = load*1e3 - array_ma
if pass_ma le 0
  echo "error: the array alone carries the load at $&const.units units"
  quit 1
end
echo "pass_ma = $&pass_ma"
echo "units = $&const.units"

* rejection at that setting
ac dec 20 100 1e8
let rejection = -db(v(vreg)/v(vin))
let rejection_db = -1000
let rejection_dc_db = -1000
meas ac rejection_db find rejection at=1e6
meas ac rejection_dc_db find rejection at=1e3
if rejection_db < -999
  echo "error: no rejection found at 1 MHz"
  quit 1
end
if rejection_dc_db < -999
  echo "error: no rejection found at 1 kHz"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata psr.txt rejection
echo "load $&load" > psr.params
echo "units $&const.units" >> psr.params
rusage time
.endc
.end
