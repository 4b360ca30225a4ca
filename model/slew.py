"""The pass gate's capacitances, pull-ups and coupling, fitted to the analog loop's slew transients."""

import numpy as np

from .analog import AnalogLoop, pass_gate
from .array import PowerArray
from .params import ParameterError, numbers

# from the light and the mid load, stepped to vthl and ramped at the full load step's rate
STEPPED = ("light", "mid")
TRANSIENTS = STEPPED + ("light_ramp", "mid_ramp")
# from the gate's ceiling above vthh, stepped to vthl
CEILING = ("ceiling",)
# search ranges: gate capacitance, pull-up as a share of the sink at the light-load gate, the
# pull-up's decay, and the share of the aim's fall that reaches the gate through the follower
RANGES = {"capacitance": (30e-15, 3e-12), "pull_share": (0.0, 0.98), "decay": (0.1e-9, 30e-9), "coupling": (0.0, 0.8)}
LOGARITHMIC = {"capacitance": True, "pull_share": False, "decay": True, "coupling": False}
# and above the light-load point: the capacitance there, and the pull-up as a share of the sink at the ceiling
TOP_RANGES = {"top_capacitance": (30e-15, 3e-12), "top_share": (0.0, 0.98)}
TOP_LOGARITHMIC = {"top_capacitance": True, "top_share": False}
COARSE, FINE, ROUNDS = 9, 5, 4
# the transients are resampled to the model's own time step
STEP = 50e-12


def transient(data, name):
    """Time, forced vreg and the loop's current of one slew transient, from model_params.json."""
    trace = {key: np.asarray(numbers(data, "slew", name, key), float) for key in ("time", "vreg", "current")}
    if len({len(values) for values in trace.values()}) != 1 or len(trace["time"]) < 10:
        raise ParameterError(f"slew.{name}: time, vreg and current must be of one length, ten points at least")
    if np.any(np.diff(trace["time"]) <= 0):
        raise ParameterError(f"slew.{name}: time does not rise")
    return trace


def resampled(trace, step=STEP):
    time = np.arange(trace["time"][0], trace["time"][-1], step)
    return {"time": time, **{key: np.interp(time, trace["time"], trace[key]) for key in ("vreg", "current")}}


def response(loop, gate, time, vreg):
    """The model's analog current, lane by lane, with vreg forced along `vreg` from rest at its first value."""
    lanes = np.broadcast(gate.capacitance, gate.pull_up, gate.decay, gate.coupling, gate.top_capacitance, gate.top_pull).size
    sensed = np.full(lanes, vreg[0])
    target = loop.current(vreg[0], sensed)
    state = gate.rest(target, vreg[0], sensed, lanes)
    current = np.empty((len(time), lanes))
    current[0] = target
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        target = loop.current(vreg[index], sensed)
        state, current[index] = gate.step(state, target, vreg[index], sensed, step)
        sensed = loop.follow(vreg[index], sensed, step)
    return current


def misfit(current, trace, start):
    """Root-mean-square error from `start` on, over the transistors' swing, lane by lane."""
    after = trace["time"] >= start
    swing = trace["current"][-1] - trace["current"][0]
    if swing <= 0:
        raise ParameterError("a slew transient's current does not rise")
    error = current[after] - trace["current"][after, None]
    return np.sqrt(np.mean(error ** 2, axis=0)) / swing


def crossings(time, current, start, shares=(0.1, 0.5, 0.9)):
    """Times after `start` at which the current first reaches each share of its swing (s)."""
    low, high = current[0], current[-1]
    found = []
    for share in shares:
        above = np.nonzero((time >= start) & (current >= low + share * (high - low)))[0]
        if not above.size:
            raise ParameterError(f"the current never reaches {share:.0%} of its swing")
        found.append(time[above[0]] - start)
    return found


def sinks(data, array):
    """The buffer's sink current at the gate of the light-load point and at the ceiling."""
    probe = pass_gate(data, capacitance=1.0, pull_up=0.0, decay=1.0, coupling=0.0, top_capacitance=1.0, top_pull=0.0)
    light = data["loop"]["light"]["vreg"]
    found = (float(probe.sink(probe.gate_for(AnalogLoop.from_params(data, array, probe).static(light), light))),
             float(probe.sink(probe.ceiling)))
    if min(found) <= 0:
        raise ParameterError("the buffer sinks no current at the light-load gate or at the ceiling")
    return found


def search(data, array, traces, start, ranges, logarithmic, figures):
    """The point of `ranges` whose transients come nearest the transistors', and each transient's misfit there.

    A coarse grid, run as lanes at once, then finer grids around the best. figures(point) gives the
    pass gate's figures for a grid of points.
    """
    axes = {name: (np.geomspace if logarithmic[name] else np.linspace)(*span, COARSE) for name, span in ranges.items()}
    for _ in range(ROUNDS):
        grid = dict(zip(axes, (values.ravel() for values in np.meshgrid(*axes.values(), indexing="ij"))))
        gate = pass_gate(data, **figures(grid))
        loop = AnalogLoop.from_params(data, array, gate)
        errors = {name: misfit(response(loop, gate, trace["time"], trace["vreg"]), trace, start)
                  for name, trace in traces.items()}
        best = int(np.argmin(np.sqrt(sum(error ** 2 for error in errors.values()))))
        chosen = {name: float(values[best]) for name, values in grid.items()}
        axes = {name: refine(values, chosen[name], logarithmic[name]) for name, values in axes.items()}
    return chosen, {f"misfit_{name}_pct": float(error[best] * 100) for name, error in errors.items()}


def fit(data, start):
    """The figures that bring the model's transients nearest the transistors'.

    The four below the light-load point come from the four transients that start there or lower,
    which never reach above it. The two above it then come from the transient that starts at the
    ceiling, with the four held.
    """
    array = PowerArray.from_params(data)
    light_sink, top_sink = sinks(data, array)

    def lower(grid):
        # the figures above the light-load point play no part here, so they copy those below
        return {"capacitance": grid["capacitance"], "pull_up": grid["pull_share"] * light_sink, "decay": grid["decay"],
                "coupling": grid["coupling"], "top_capacitance": grid["capacitance"], "top_pull": grid["pull_share"] * light_sink}

    traces = {name: resampled(transient(data, name)) for name in TRANSIENTS}
    chosen, misfits = search(data, array, traces, start, RANGES, LOGARITHMIC, lower)
    edge(chosen["capacitance"], RANGES["capacitance"], "gate capacitance")
    found = {key: value for key, value in lower(chosen).items() if not key.startswith("top_")}
    return {**found, **fit_top(data, start, found), "sink_light": light_sink, **misfits}


def fit_top(data, start, found):
    """The capacitance and pull-up above the light-load point, with the figures below it held at `found`."""
    array = PowerArray.from_params(data)
    top_sink = sinks(data, array)[1]

    def upper(grid):
        return {**found, "top_capacitance": grid["top_capacitance"], "top_pull": grid["top_share"] * top_sink}

    traces = {name: resampled(transient(data, name)) for name in CEILING}
    chosen, misfits = search(data, array, traces, start, TOP_RANGES, TOP_LOGARITHMIC, upper)
    edge(chosen["top_capacitance"], TOP_RANGES["top_capacitance"], "gate capacitance above the light-load point")
    return {"top_capacitance": chosen["top_capacitance"], "top_pull": chosen["top_share"] * top_sink, "sink_top": top_sink, **misfits}


def edge(value, span, name):
    low, high = span
    if not low * 1.01 < value < high / 1.01:
        raise ParameterError(f"the {name} ran to the edge of its range ({value:.3g} F)")


def refine(values, value, logarithmic):
    """A finer grid spanning one step of `values` either side of `value`, kept within its range."""
    if logarithmic:
        ratio = values[1] / values[0]
        return np.geomspace(max(value / ratio, values[0]), min(value * ratio, values[-1]), FINE)
    step = values[1] - values[0]
    return np.linspace(max(value - step, values[0]), min(value + step, values[-1]), FINE)
