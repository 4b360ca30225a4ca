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
    # vreg forced, loop closed through the sense input: the current the analog loop supplies.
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
wrdata loadline.txt i(vforce)
rusage time
.endc
.end
"""


def slew_deck(header, netlist, light_vreg):
    # vreg forced from its light-load level down to vthl: how fast the pass gate lets the current rise.
    return top("model slew: analog loop current after vreg falls from light load to vthl", header, netlist) + f"""
vsupply vin 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 2k
creference vref 0 1p
xloop vin 0 vreg vreg vref analog_loop
vforce vreg 0 pwl(0 {light_vreg} 1n {light_vreg} 1.2n {{vref-dz}})
.control
set num_threads=1
tran 20p 60n 0 20p
let supplied = i(vforce)
meas tran start find supplied at=0.9n
meas tran final find supplied at=60n
let high = start + 0.9*(final - start)
let t90 = -1
meas tran t90 when supplied=$&high cross=1
if t90 < 1.1n
  echo "error: the analog current never reaches 90 percent of its swing"
  quit 1
end
let rise_ns = (t90 - 1.1n)*1e9
let swing_ma = (final - start)*1e3
echo "rise_ns = $&rise_ns"
echo "swing_ma = $&swing_ma"
rusage time
.endc
.end
"""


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
ac dec 20 1e3 1e11
let gain = abs(v(xlow.an) - v(xlow.ap))
let const.gain_dc = gain[0]
noise v(xlow.an, xlow.ap) vrl dec 20 1e3 1e11
setplot noise2
let output_uv = onoise_total*1e6
echo "noise_gain = $&const.gain_dc"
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


def step_deck(header, netlist):
    """benches/step.sp with benches/fixture.spice inlined, and the top level without its leaf cells."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture = fixture.replace(".include ../circuits/alnsmc.spice", upper_levels())
    if "alnsmc.spice" in fixture:
        raise ValueError("benches/fixture.spice no longer includes the top level as expected")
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


def output_buffer(path=ROOT / "circuits" / "alnsmc.spice"):
    """The standard cell that buffers each comparator at the top level."""
    match = re.search(r"^xbuflow\s+up\s+low\s+\S+\s+\S+\s+(\S+)", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no buffer xbuflow after the low comparator")
    return match.group(1)


def upper_levels():
    # The leaf cells (comparator, power_array, analog_loop) come from the netlist, so only the
    # register, the standard cells and the top level are added here.
    register = (ROOT / "circuits" / "register.spice").read_text().replace("$ROOT", str(ROOT))
    top_level = [line for line in (ROOT / "circuits" / "alnsmc.spice").read_text().split("\n")
                 if not line.startswith(".include")]
    return "\n".join([f".include {STDCELL}", register, *top_level])


def register_delay(path=ROOT / "circuits" / "register.spice"):
    """Falling clock to on<k>: input bridge, d_cosim and half the output edge, read from circuits/register.spice."""
    text = Path(path).read_text()
    found = {}
    for key, pattern in (("input", r"adc_bridge\([^)]*fall_delay=([0-9.eE+-]+)([pnf]?)"),
                         ("logic", r"d_cosim\([^)]*delay=([0-9.eE+-]+)([pnf]?)"),
                         ("output", r"dac_bridge\([^)]*t_fall=([0-9.eE+-]+)([pnf]?)")):
        match = re.search(pattern, text)
        if not match:
            raise ValueError(f"{path}: no {key} delay found")
        found[key] = float(match.group(1)) * {"p": 1e-12, "n": 1e-9, "f": 1e-15, "": 1.0}[match.group(2)]
    return found["input"] + found["logic"] + found["output"] / 2
