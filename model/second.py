"""The second comparison: the model started from the transistors' state before each step of a run it was never fitted to."""

from dataclasses import dataclass

from measure.bench import need
from measure.waveform import MeasureError, column, count_at, last_entry, maximum, minimum, unit_count, value_at

from .errors import recovery_error, relative_error, worst
from .regulator import Regulator, step_load, table

ANALOG = "i(v.xdut.vanalog)"


@dataclass
class State:
    vreg: float
    units: int
    analog: float


def state_at(trace, moment, supply):
    """vreg, the units on and the analog loop's current at `moment` of a transistor run."""
    time = trace["time"]
    vreg = value_at(time, column(trace, "v(vreg)"), moment)
    units = count_at(time, unit_count(trace, supply), moment)
    analog = value_at(time, column(trace, ANALOG), moment)
    if not 0.5 * supply < vreg < supply:
        raise MeasureError(f"vreg is {vreg:.4f} V at {moment * 1e9:.1f} ns, which is no regulated state")
    return State(vreg, int(units), analog)


def down_figures(time, vreg, params):
    """Overshoot above V_REF from the step down to the step up, or to the end of a shorter run (mV)."""
    return {"overshoot_mv": (maximum(time, vreg, params["t_down"], min(params["t_up"], time[-1])) - params["vref"]) * 1e3}


def up_figures(time, vreg, params):
    """Droop below V_REF after the step up, the first return into the dead-zone from below, and the last entry."""
    up, vref, dz = params["t_up"], params["vref"], params["dz"]
    lowest = minimum(time, vreg, up, time[-1])
    if lowest >= vref - dz:
        raise MeasureError("vreg never leaves the dead-zone after the step up")
    return {"droop_mv": (vref - lowest) * 1e3, "return_ns": (first_return(time, vreg, vref - dz, up) - up) * 1e9,
            "recovery_ns": (last_entry(time, vreg, vref - dz, vref + dz, up) - up) * 1e9}


def first_return(time, vreg, low, start):
    """The first time after `start` that vreg climbs back through `low`, once it has fallen below it."""
    below = False
    for row in range(1, len(time)):
        if time[row] <= start:
            continue
        if vreg[row] < low:
            below = True
        elif below:
            share = (low - vreg[row - 1]) / (vreg[row] - vreg[row - 1])
            return time[row - 1] + share * (time[row] - time[row - 1])
    raise MeasureError("vreg never climbs back into the dead-zone after the step up")


def model_run(data, state, start, before, after, stop, substeps=40, seed=1):
    """The model from `state` at `start`, its load stepping from `before` to `after` one clock later; times as the run's.

    The model's clock starts at its time zero, so `start` must fall on a whole number of periods of the run's clock.
    """
    period = 1 / data["fclk"]
    if abs(start / period - round(start / period)) > 1e-6:
        raise ValueError(f"a start at {start * 1e9:.3f} ns would not line the model's clock up with the run's")
    regulator = Regulator(data, substeps=substeps, seed=seed)
    result = regulator.run(step_load(before, after, period), stop - start, record=True, state=state)
    trace = table(result, data["vdd"])
    trace["time"] = [moment + start for moment in trace["time"]]
    return trace


def errors(model, transistors):
    """The error of each figure, and the worst of the overshoot, droop and return as the comparison's figure (%).

    The last entry into the dead-zone is reported beside them but not judged: after the array's
    overshoot it is set by the last unit that comes off at vthh, a decision at a fraction of a
    millivolt that the transistors' comparator may take a clock later than the model's.
    """
    found = {
        "overshoot": relative_error(model["overshoot_mv"], transistors["overshoot_mv"]),
        "droop": relative_error(model["droop_mv"], transistors["droop_mv"]),
        "return": relative_error(model["return_ns"], transistors["return_ns"]),
    }
    report = {f"second_{name}_error_pct": value for name, value in found.items()}
    report["second_error_pct"] = worst(list(found.values()))
    report["second_recovery_error_pct"] = recovery_error(model["recovery_ns"], transistors["recovery_ns"])
    return report


def compare(data, trace, params):
    """Both steps of the second comparison, on the transistors and on the model started from their state.

    params holds the deck's step times and loads: i_high before the step down, i_low after it, i_up after the step up.
    """
    supply, down, up, high, low, after = need(params, "vdd", "t_down", "t_up", "i_high", "i_low", "i_up", "vref", "dz")[:6]
    stop = trace["time"][-1]
    vreg = column(trace, "v(vreg)")
    transistors = {**down_figures(trace["time"], vreg, params), **up_figures(trace["time"], vreg, params)}

    # one clock period before each step
    lead = 1 / data["fclk"]
    states = {"down": state_at(trace, down - lead, supply), "up": state_at(trace, up - lead, supply)}
    falling = model_run(data, states["down"], down - lead, high, low, up)
    rising = model_run(data, states["up"], up - lead, low, after, stop)
    model = {**down_figures(falling["time"], falling["v(vreg)"], params),
             **up_figures(rising["time"], rising["v(vreg)"], params)}

    report = errors(model, transistors)
    for key in ("overshoot_mv", "droop_mv", "return_ns", "recovery_ns"):
        report[f"second_{key}"] = model[key]
        report[f"second_transistor_{key}"] = transistors[key]
    for name, state in states.items():
        report[f"second_{name}_units"] = state.units
        report[f"second_{name}_analog_ma"] = state.analog * 1e3
    return report, {"falling": falling, "rising": rising}
