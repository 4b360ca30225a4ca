"""ngspice decks of the model bench, each on the corner's header and the netlist that signoff hands over."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# vreg grid of the DC sweeps
SWEEP_FROM, SWEEP_TO, SWEEP_STEP = 0.6, 1.1, 0.005
LOADLINE_STEP = 0.001
# vin offsets around the corner's supply for the unit currents
SUPPLY_OFFSETS = (-0.06, 0.0, 0.06)
LIGHT_LOAD = 0.1e-3
# pass gate tables: the gate from 0.2 V to vdd, the pass current at vreg levels (from, to, step)
GATE_FROM, GATE_STEP = 0.2, 0.005
PASS_VREG = (0.7, 1.05, 0.025)
SINK_SENSE_DROP = 0.2
# second comparison: 10 mA settled, down to 0.1 mA at SECOND_DOWN, up to SECOND_LOAD at SECOND_UP
SECOND_DOWN, SECOND_UP, SECOND_STOP, SECOND_LOAD = 100e-9, 160e-9, 300e-9, 8e-3
# slew transients: vreg falls to vthl at SLEW_AT within SLEW_EDGE, or at SLEW_RAMP (V/s)
SLEW_AT, SLEW_EDGE, SLEW_STEP, SLEW_STOP = 1e-9, 0.2e-9, 20e-12, 30e-9
SLEW_RAMP = 10e-3 / 1e-9
# the ceiling transient starts this far above vthh, about the overshoot after the 10 mA step
CEILING_ABOVE = 10e-3
# decision time: overdrives past each comparator's trip (V), and the run, whose edges 3 to 6 swap the output.
# Held within about 0.5 mV of its trip the drawn comparator may decide high and low on alternate
# clocks, so the smallest overdrive stays clear of that band.
DECISION_OVERDRIVES = (1e-3, 1.5e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3)
DECISION_STOP, DECISION_EDGES = 12.5e-9, (3, 4, 5, 6)


def top(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def array_deck(header, netlist, supply):
    # One copy of the array for each unit, with that unit alone on, and one with every unit off.
    lines = [top("model array: unit currents against vreg at three supplies", header, netlist)]
    lines.append("vsupply vin 0 {vdd}\nvhigh high 0 {vdd}\nvsweep vr 0 {vref}")
    for unit in list(range(16)) + ["off"]:
        gates = " ".join("high" if unit == bit else "0" for bit in range(16))
        lines.append(f"vm{unit} vr r{unit} 0\nxa{unit} vin 0 r{unit} {gates} power_array")
    meters = " ".join(f"i(vm{unit})" for unit in list(range(16)) + ["off"])
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames")
    for index, offset in enumerate(SUPPLY_OFFSETS):
        level = supply + offset
        lines.append(f"alter vsupply dc = {level:.6g}\nalter vhigh dc = {level:.6g}")
        lines.append(f"dc vsweep {SWEEP_FROM} {SWEEP_TO} {SWEEP_STEP}")
        lines.append(f"wrdata array{index}.txt {meters}")
    lines.append("rusage time\n.endc\n.end\n")
    return "\n".join(lines)


def loadline_deck(header, netlist):
    # vreg forced, loop closed through the sense input: the current the analog loop supplies, and its gate.
    return top("model loadline: analog loop current against a forced vreg", header, netlist) + f"""
vsupply vin 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 2k
creference vref 0 1p
xloop vin 0 vreg vreg vref analog_loop
vforce vreg 0 {{vref}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vforce {SWEEP_FROM} {SWEEP_TO} {LOADLINE_STEP}
wrdata loadline.txt i(vforce) v(xloop.gate)
rusage time
.endc
.end
"""


def gate_deck(header, netlist):
    # The pass gate forced from outside the cell, and the sense input pulled low so that the OTA
    # output sits at its floor: the follower and the steered pull-up are off, and the gate's source
    # carries the buffer's two sinks alone.
    low, high, step = PASS_VREG
    return top("model gate: pass current against its gate, and the buffer's sinks", header, netlist) + f"""
vsupply vin 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 2k
creference vref 0 1p
vsense sense 0 {{vref-{SINK_SENSE_DROP}}}
xloop vin 0 vreg sense vref analog_loop
vforce vreg 0 {{vref-dz}}
vgate xloop.gate 0 {{vref}}
.csparam v_dd={{vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate {GATE_FROM} $&v_dd {GATE_STEP} vforce {low} {high + step / 2:.6g} {step}
wrdata pass.txt i(vforce)
dc vgate {GATE_FROM} $&v_dd {GATE_STEP}
wrdata sink.txt i(vgate)
rusage time
.endc
.end
"""


def slew_transients(light, mid, low_edge, high_edge):
    """Name, starting level and fall time of each slew transient.

    From the light and the mid load a step and a ramp at the full load step's rate, and a step
    from above vthh, where the gate sits at its ceiling and the pull-up is fully steered.
    """
    transients = {}
    for name, level in (("light", light), ("mid", mid)):
        transients[name] = (level, SLEW_EDGE)
        transients[f"{name}_ramp"] = (level, (level - low_edge) / SLEW_RAMP)
    transients["ceiling"] = (high_edge + CEILING_ABOVE, SLEW_EDGE)
    return transients


def slew_deck(header, netlist, transients, low_edge):
    # vreg forced from each starting level down to vthl: the analog current and the pass gate while
    # the loop takes the load over.
    lines = [top("model slew: analog loop current after vreg falls to vthl from three levels", header, netlist) + """
vsupply vin 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 2k
creference vref 0 1p
xloop vin 0 vreg vreg vref analog_loop
vforce vreg 0 pwl(0 {vref} 1n {vref} 2n {vref})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""]
    for name, (level, edge) in transients.items():
        lines.append(f"alter @vforce[pwl] = [ 0 {level:.6f} {SLEW_AT:g} {level:.6f} {SLEW_AT + edge:.6g} {low_edge:.6f} ]")
        lines.append(f"tran {SLEW_STEP:g} {SLEW_STOP:g} 0 {SLEW_STEP:g}")
        lines.append(f"wrdata slew_{name}.txt i(vforce) v(xloop.gate) v(vreg)")
    lines.append("rusage time\n.endc\n.end\n")
    return "\n".join(lines)


def loop_deck(header, netlist):
    # Broken at the sense input as the loop bench breaks it, array frozen at zero units.
    return top("model loop: analog loop gain at a light and the full analog load", header, netlist) + f"""
vsupply vin 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 2k
creference vref 0 1p
xloop vin 0 vreg sense vref analog_loop
lbreak vreg sense 1e9
cbreak sense inject 1
vinject inject 0 dc 0 ac 1
xarray vin 0 vreg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 power_array
resr vreg cap 50m
cload cap 0 1n
iload vreg 0 dc {LIGHT_LOAD}
.nodeset v(vreg)={{vref}} v(sense)={{vref}}
.csparam v_ref={{vref}} half_window={{dz}}
.control
set num_threads=1
let full = 0
dc iload 0 30m 20u
let edge = v_ref - half_window
let full = -1
meas dc full when v(vreg)=edge fall=1
if full < 0
  echo "error: vreg never reaches the lower dead-zone edge"
  quit 1
end
let full_ma = full*1e3
let const.full = full
echo "full_ma = $&full_ma"
setplot const
let loads = vector(2)
let loads[0] = {LIGHT_LOAD}
let loads[1] = full
let k = 0
let load = 0
let vreg_op = 0
while k < 2
  let const.load = loads[k]
  alter iload dc = $&load
  op
  let const.vreg_op = v(vreg)
  ac dec 40 1 1e10
  let loop_gain = -v(vreg)/v(sense)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let dc_db = loop_db[0]
  let fu = -1
  let phase = -1000
  meas ac fu when loop_db=0 fall=1
  meas ac phase find loop_phase at=fu
  if fu < 0
    echo "error: loop gain never crosses unity"
    quit 1
  end
  let pm = 180 + phase
  echo "op$&k: load $&load vreg $&vreg_op dc_db $&dc_db fu $&fu pm $&pm"
  let const.k = k + 1
end
rusage time
.endc
.end
"""


def comparator_deck(header, netlist):
    buffer = output_buffer()
    # Both comparators on a slow outward ramp, as the edges bench runs them, with the top level's
    # threshold feed (2 kOhm, 1 pF and 10 pF of MIM) and output buffers.
    return top("model comparator: trip points and threshold kickback on a slow ramp", header, netlist) + f"""
.include {STDCELL}
.param tper={{1/fclk}} span=8m tstart=6n tramp=80n tstop={{tstart+tramp}}
vbuf vbuf 0 {{vdd}}
vcomp vcomp 0 {{vdd}}
vclk clks 0 pulse(0 {{vdd}} {{tper/2}} 50p 50p {{tper/2-50p}} {{tper}})
rclk clks clk 50
vthl thls 0 {{vref-dz}}
rthl thls thl 2k
cthl thl 0 1p
xmiml1 thl 0 cap_cmim w=41u l=41u
xmiml2 thl 0 cap_cmim w=41u l=41u
xmiml3 thl 0 cap_cmim w=41u l=41u
xmiml4 thl 0 cap_cmim w=41u l=41u
vthh thhs 0 {{vref+dz}}
rthh thhs thh 2k
cthh thh 0 1p
xmimh1 thh 0 cap_cmim w=41u l=41u
xmimh2 thh 0 cap_cmim w=41u l=41u
xmimh3 thh 0 cap_cmim w=41u l=41u
xmimh4 thh 0 cap_cmim w=41u l=41u
vrl rls 0 pwl(0 {{vref-dz+span}} {{tstart}} {{vref-dz+span}} {{tstart+tramp}} {{vref-dz-span}})
rrl rls rl 0.1
crl rl 0 1n
vrh rhs 0 pwl(0 {{vref+dz-span}} {{tstart}} {{vref+dz-span}} {{tstart+tramp}} {{vref+dz+span}})
rrh rhs rh 0.1
crh rh 0 1n
xlow vcomp 0 clk thl rl up comparator
xhigh vcomp 0 clk rh thh down comparator
xbufl upx up vbuf 0 {buffer}
xbufh downx down vbuf 0 {buffer}
.csparam v_dd={{vdd}} v_ref={{vref}} half_window={{dz}} period={{tper}} t_start={{tstart}} t_stop={{tstop}}
.save v(clk) v(upx) v(downx) v(thl) v(thh) v(rl) v(rh)
.control
set num_threads=1
tran 100p $&t_stop
let half = v_dd/2
let tfirst = -1
let tlow = -1
let thigh = -1
meas tran tfirst when v(clk)=$&half rise=1
meas tran tlow when v(upx)=$&half rise=1 from=$&t_start
meas tran thigh when v(downx)=$&half rise=1 from=$&t_start
if tlow < 0
  echo "error: the low comparator never tripped"
  quit 1
end
if thigh < 0
  echo "error: the high comparator never tripped"
  quit 1
end
let elow = tfirst + floor((tlow - tfirst)/period)*period
let elow0 = elow - period
meas tran vlow1 find v(rl) at=$&elow
meas tran vlow0 find v(rl) at=$&elow0
let low_offset_mv = ((vlow0 + vlow1)/2 - (v_ref - half_window))*1e3
let ehigh = tfirst + floor((thigh - tfirst)/period)*period
let ehigh0 = ehigh - period
meas tran vhigh1 find v(rh) at=$&ehigh
meas tran vhigh0 find v(rh) at=$&ehigh0
let high_offset_mv = ((vhigh0 + vhigh1)/2 - (v_ref + half_window))*1e3
meas tran klow avg v(thl) from=$&t_start to=$&t_stop
meas tran khigh avg v(thh) from=$&t_start to=$&t_stop
let low_kick_mv = (klow - (v_ref - half_window))*1e3
let high_kick_mv = (khigh - (v_ref + half_window))*1e3
echo "low_offset_mv = $&low_offset_mv"
echo "high_offset_mv = $&high_offset_mv"
echo "low_kick_mv = $&low_kick_mv"
echo "high_kick_mv = $&high_kick_mv"
rusage time
.endc
.end
"""


def decision_deck(header, netlist, trips):
    """Each comparator at every overdrive of DECISION_OVERDRIVES, its input swapped across its own trip point every clock.

    trips holds the trip points of the low and the high comparator (V), as the comparator deck found them.
    """
    buffer = output_buffer()
    lines = [top("model decision: clock to buffered output against overdrive, both directions", header, netlist),
             f".include {STDCELL}",
             ".param tper={1/fclk}",
             "vcomp vcomp 0 {vdd}\nvbuf vbuf 0 {vdd}",
             "vclk clks 0 pulse(0 {vdd} {tper/2} 50p 50p {tper/2-50p} {tper})"]
    nets = []
    for side, trip in trips.items():
        for index, overdrive in enumerate(DECISION_OVERDRIVES):
            name = f"{side}{index}"
            # Low: above its trip for up low, below for up high. High: the other way round.
            before, after = (trip + overdrive, trip - overdrive) if side == "low" else (trip - overdrive, trip + overdrive)
            threshold = "{vref-dz}" if side == "low" else "{vref+dz}"
            inputs = f"t{name} v{name}" if side == "low" else f"v{name} t{name}"
            lines.append(f"""rclk{name} clks clk{name} 50
vt{name} ts{name} 0 {threshold}
rt{name} ts{name} t{name} 2k
ct{name} t{name} 0 1p
{chr(10).join(f"xmim{name}_{cap} t{name} 0 cap_cmim w=41u l=41u" for cap in range(4))}
vv{name} vs{name} 0 pulse({before:.7f} {after:.7f} {{1.5*tper+0.3n}} 50p 50p {{tper-50p}} {{2*tper}})
rv{name} vs{name} v{name} 0.1
cv{name} v{name} 0 1n
x{name} vcomp 0 clk{name} {inputs} o{name} comparator
xb{name} p{name} o{name} vbuf 0 {buffer}
xw{name} p{name} 0 cparasitic c=31f""")
            nets += [f"v(clk{name})", f"v(p{name})"]
    lines.append(f""".control
set num_threads=1
tran 5p {DECISION_STOP:g} 0 5p
set wr_singlescale
set wr_vecnames
wrdata decision.txt {" ".join(nets)}
rusage time
.endc
.end
""")
    return "\n".join(lines)


def noise_deck(header, netlist):
    # ngspice has no periodic noise analysis, so the comparator is held in its tracking state
    # (clock low, latch reset) and the preamplifier's output noise is referred to its input.
    return top("model noise: comparator preamplifier noise in the tracking state", header, netlist) + """
vcomp vcomp 0 {vdd}
vclk clk 0 0
vthl thl 0 {vref-dz}
vrl rl 0 dc {vref-dz} ac 1
xlow vcomp 0 clk thl rl up comparator
.control
set num_threads=1
let gain_dc = 0
let pole = 0
let phase_1mhz = 0
ac dec 20 1e3 1e11
let gain = abs(v(xlow.an) - v(xlow.ap))
let const.gain_dc = gain[0]
* the preamplifier's pole, which delays what the latch sees of a moving vreg
let gain_db = db(gain)
let corner_db = db(gain[0]) - 3
let const.pole = -1
meas ac pole when gain_db=corner_db fall=1
let const.pole = pole
if const.pole < 0
  echo "error: the preamplifier's gain never falls by 3 dB"
  quit 1
end
* its phase at 1 MHz, far below the pole, which gives the delay that a ramp of vreg sees
let phase = cph(v(xlow.an) - v(xlow.ap))
let const.phase_1mhz = 1
meas ac phase_at find phase at=1e6
let const.phase_1mhz = phase_at
noise v(xlow.an, xlow.ap) vrl dec 20 1e3 1e11
setplot noise2
let output_uv = onoise_total*1e6
echo "noise_gain = $&const.gain_dc"
echo "preamp_pole_hz = $&const.pole"
echo "preamp_phase_1mhz = $&const.phase_1mhz"
echo "noise_output_uv = $&output_uv"
rusage time
.endc
.end
"""


def driver_deck(header, netlist):
    # One unit switched on and off with vreg held at V_REF: on<0> to gate and to half the unit current.
    return top("model driver: on<0> to the unit gate and current", header, netlist) + """
vsupply vin 0 {vdd}
vhold vr 0 {vref}
vmeter vr out 0
von on0 0 pulse(0 {vdd} 1n 50p 50p 2n 10n)
xarray vin 0 out on0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 power_array
.csparam v_dd={vdd}
.control
set num_threads=1
tran 1p 6n
let half = v_dd/2
let supplied = -i(vmeter)
meas tran off_level avg supplied from=0.5n to=0.95n
meas tran on_level avg supplied from=2.5n to=2.95n
let mid = (off_level + on_level)/2
let ton = -1
let toff = -1
let gon = -1
let goff = -1
let ion = -1
let ioff = -1
meas tran ton when v(on0)=$&half rise=1
meas tran toff when v(on0)=$&half fall=1
meas tran gon when v(xarray.xu0_gate)=$&half fall=1
meas tran goff when v(xarray.xu0_gate)=$&half rise=1
meas tran ion when supplied=$&mid rise=1
meas tran ioff when supplied=$&mid fall=1
if ion < 0
  echo "error: the unit current never rose"
  quit 1
end
if ioff < 0
  echo "error: the unit current never fell"
  quit 1
end
let gate_on_ps = (gon - ton)*1e12
let gate_off_ps = (goff - toff)*1e12
let current_on_ps = (ion - ton)*1e12
let current_off_ps = (ioff - toff)*1e12
echo "gate_on_ps = $&gate_on_ps"
echo "gate_off_ps = $&gate_off_ps"
echo "current_on_ps = $&current_on_ps"
echo "current_off_ps = $&current_off_ps"
rusage time
.endc
.end
"""


def fixture_text(metered=False):
    """benches/fixture.spice with the top level inlined, without its leaf cells."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture = fixture.replace(".include ../circuits/alnsmc.spice", upper_levels(metered))
    if "alnsmc.spice" in fixture:
        raise ValueError("benches/fixture.spice no longer includes the top level as expected")
    return fixture


def step_deck(header, netlist):
    """benches/step.sp with benches/fixture.spice inlined, and the top level without its leaf cells."""
    fixture = fixture_text()
    lines = (ROOT / "benches" / "step.sp").read_text().split("\n")
    kept, found = [lines[0], f".include {header}", f".include {netlist}"], False
    for line in lines[1:]:
        if line.startswith(".lib "):
            continue
        # The header sets the corner's vdd, vref, dz and fclk, so the deck's own defaults go.
        if re.match(r"\.param\s+vdd=", line):
            continue
        if line.strip() == ".include fixture.spice":
            kept.append(fixture)
            found = True
            continue
        kept.append(line)
    if not found:
        raise ValueError("benches/step.sp no longer includes fixture.spice")
    return "\n".join(kept)


def pass_levels():
    """The vreg levels of the gate deck's pass current table."""
    low, high, step = PASS_VREG
    return [round(low + step * index, 9) for index in range(int(round((high - low) / step)) + 1)]


def output_buffer(path=ROOT / "circuits" / "alnsmc.spice"):
    """The standard cell that buffers each comparator at the top level."""
    match = re.search(r"^xbuflow\s+up\s+low\s+\S+\s+\S+\s+(\S+)", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no buffer xbuflow after the low comparator")
    return match.group(1)


def upper_levels(metered=False):
    # The leaf cells (comparator, power_array, analog_loop) come from the netlist, so only the
    # register, the standard cells and the top level are added here.
    register = (ROOT / "circuits" / "register.spice").read_text().replace("$ROOT", str(ROOT))
    top_level = [line for line in (ROOT / "circuits" / "alnsmc.spice").read_text().split("\n")
                 if not line.startswith(".include")]
    if metered:
        top_level = meter_analog_loop(top_level)
    return "\n".join([f".include {STDCELL}", register, *top_level])


def meter_analog_loop(lines):
    """The top level with a 0 V source between the analog loop's output and vreg, read as i(v.xdut.vanalog)."""
    pattern = re.compile(r"^(x\S+\s+\S+\s+\S+\s+)(\S+)(\s+\S+\s+\S+\s+analog_loop\s*)$", re.I)
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise ValueError(f"the top level places the analog loop {len(found)} times, not once")
    index = found[0]
    match = pattern.match(lines[index])
    return lines[:index] + [f"{match.group(1)}analog_out{match.group(3)}", f"vanalog analog_out {match.group(2)} 0"] + lines[index + 1:]


def second_deck(header, netlist):
    """The second comparison's top-level run, on the fixture of the step bench with the analog loop metered."""
    nets = " ".join(["v(vreg)"] + [f"v(xdut.on{bit})" for bit in range(16)] + ["i(v.xdut.vanalog)"])
    return f"""alnsmc second comparison: 10 mA, down to 0.1 mA, and up to {SECOND_LOAD * 1e3:g} mA once the array is empty
.include {header}
.include {netlist}
* The supply is up from the operating point and rst_n is released early, as in the step bench. The
* load climbs to 10 mA on a ramp that the array can follow, and settles there before the step down.
.param supply_up=1 t_ramp=1n t_release=10n t_down={SECOND_DOWN:g} t_up={SECOND_UP:g} t_stop={SECOND_STOP:g}
.param i_high=10m i_low=0.1m i_up={SECOND_LOAD:g}
{fixture_text(metered=True)}
* the step bench's own settings
.option reltol=1e-3 method=trap

iload sink 0 pwl(0 {{i_low}} 20n {{i_low}} 60n {{i_high}} {{t_down}} {{i_high}} {{t_down+1n}} {{i_low}} {{t_up}} {{i_low}} {{t_up+1n}} {{i_up}})

.csparam vdd={{vdd}} vref={{vref}} dz={{dz}} t_down={{t_down}} t_up={{t_up}} t_stop={{t_stop}}
.csparam i_high={{i_high}} i_low={{i_low}} i_up={{i_up}}
.save {nets.replace("i(v.xdut.vanalog)", "v.xdut.vanalog#branch")}

.control
set num_threads=1
tran 20p $&t_stop 0 250p
set wr_singlescale
set wr_vecnames
wrdata second.txt {nets}
echo "vdd $&vdd" > second.params
echo "vref $&vref" >> second.params
echo "dz $&dz" >> second.params
echo "t_down $&t_down" >> second.params
echo "t_up $&t_up" >> second.params
echo "i_high $&i_high" >> second.params
echo "i_low $&i_low" >> second.params
echo "i_up $&i_up" >> second.params
rusage time
.endc
.end
"""


def register_delay(path=ROOT / "circuits" / "register.spice"):
    """Falling clock to on<k>: the clock's input bridge, d_cosim and half the output edge, read from circuits/register.spice.

    up and down enter through bridges of their own with longer delays, so the input delay is read
    from the model of the instance that carries clk, not from the first bridge in the file.
    """
    text = Path(path).read_text()
    instances = _instances(text)
    clock = [model for inputs, outputs, model in instances if "clk" in inputs]
    output = [model for inputs, outputs, model in instances if "on0" in outputs]
    logic = re.findall(r"^\.model\s+(\S+)\s+d_cosim\(", text, re.M | re.I)
    found = {}
    for key, models, kind, parameter in (("input", clock, "adc_bridge", "fall_delay"), ("logic", logic, "d_cosim", "delay"),
                                         ("output", output, "dac_bridge", "t_fall")):
        if len(models) != 1:
            raise ValueError(f"{path}: {len(models)} {kind} models for the register's {key}, not one")
        found[key] = _model_value(text, models[0], kind, parameter, path)
    return found["input"] + found["logic"] + found["output"] / 2


def register_inputs(path=ROOT / "circuits" / "register.spice", wrapper=ROOT / "rtl" / "register_cosim.sv"):
    """How much later than the clock each copy of up and down reaches d_cosim (ps): the clock gate's and the flip-flops'.

    d_cosim takes a decision until its clock input falls, so a copy delayed by d beyond the clock's
    own bridge must reach the register's pin d before the falling edge. The copies are told apart by
    the wrapper's names (up_gate for the clock gate, up for the flip-flops).
    """
    text = Path(path).read_text()
    packed = re.search(r"assign\s*\{([^}]*)\}\s*=\s*in\s*;", Path(wrapper).read_text())
    if not packed:
        raise ValueError(f"{wrapper}: no assignment unpacking the input vector")
    names = [name.strip() for name in packed.group(1).split(",")]
    instances = _instances(text)
    logic_models = re.findall(r"^\.model\s+(\S+)\s+d_cosim\(", text, re.M | re.I)
    logic = [inputs for inputs, outputs, model in instances if model in logic_models]
    if len(logic) != 1 or len(logic[0]) != len(names):
        raise ValueError(f"{path}: the d_cosim instance does not take the {len(names)} inputs that {wrapper} unpacks")
    nets = dict(zip(names, logic[0]))

    def bridge(name, pin):
        """The model of the bridge that carries `pin` of the register to d_cosim's `name`."""
        for inputs, outputs, model in instances:
            if nets.get(name) in outputs:
                if inputs[outputs.index(nets[name])] != pin:
                    raise ValueError(f"{path}: {nets[name]} does not come from the register's {pin}")
                return model
        raise ValueError(f"{path}: no bridge drives d_cosim's {name}")

    clock = _model_value(text, bridge("clk", "clk"), "adc_bridge", "fall_delay", path)
    found = {}
    for role, suffix in (("gate", "_gate"), ("data", "")):
        for edge in ("rise", "fall"):
            delays = {_model_value(text, bridge(pin + suffix, pin), "adc_bridge", f"{edge}_delay", path) for pin in ("up", "down")}
            if len(delays) != 1:
                raise ValueError(f"{path}: up and down reach the register's {role} with different {edge} delays")
            found[f"{role}_{edge}_ps"] = (delays.pop() - clock) * 1e12
    return found


def _instances(text):
    """XSPICE instances as (inputs, outputs, model), their vectors split into nets."""
    return [(inputs.split(), outputs.split(), model)
            for inputs, outputs, model in re.findall(r"^a\S+\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)", text, re.M | re.I)]


def _model_value(text, model, kind, parameter, path):
    match = re.search(rf"^\.model\s+{re.escape(model)}\s+{kind}\([^)]*\b{parameter}=([0-9.eE+-]+)([pnf]?)", text, re.M | re.I)
    if not match:
        raise ValueError(f"{path}: no {parameter} on the {kind} model {model}")
    return float(match.group(1)) * {"p": 1e-12, "n": 1e-9, "f": 1e-15, "": 1.0}[match.group(2)]
