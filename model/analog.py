"""The analog loop: its DC load line behind one pole and an output conductance, fitted to the loop gain, and its pass gate."""

import math
from typing import NamedTuple

import numpy as np

from .params import ParameterError, number, numbers


def loop_gain(frequency, transconductance, pole, conductance, capacitance, esr):
    """Loop gain broken at the sense input: G / (1 + s/wp) over the admittance at vreg."""
    s = 2j * math.pi * frequency
    admittance = conductance + s * capacitance / (1 + s * capacitance * esr)
    return transconductance / (1 + s / (2 * math.pi * pole)) / admittance


def fit_point(slope, array_conductance, dc_gain_db, phase_margin, capacitance, esr):
    """Output conductance and pole that give the measured DC gain and phase margin.

    The load line's slope S is the loop's whole DC transconductance, the sense path's share S - g and
    the output conductance's g. The DC gain (S - g) / (g + array leakage) fixes g, and the pole then
    sets the phase margin at the model's own unity-gain frequency, which is checked against the AC run.
    """
    dc_gain = 10 ** (dc_gain_db / 20)
    conductance = (slope - dc_gain * array_conductance) / (1 + dc_gain)
    if conductance <= 0:
        raise ParameterError(f"a DC gain of {dc_gain_db:.1f} dB leaves no output conductance at a slope of {slope:.4g} S")
    transconductance = slope - conductance
    total = conductance + array_conductance

    def crossing(pole):
        low, high = 1.0, 1e11
        for _ in range(100):
            middle = math.sqrt(low * high)
            gain = loop_gain(middle, transconductance, pole, total, capacitance, esr)
            low, high = (middle, high) if abs(gain) > 1 else (low, middle)
        return math.sqrt(low * high)

    def phase_for(pole):
        return np.angle(loop_gain(crossing(pole), transconductance, pole, total, capacitance, esr))

    # the phase at crossover falls as the pole comes down, so bisect on log(fp)
    target = math.radians(phase_margin - 180)
    low, high = math.log(1e5), math.log(1e11)
    if phase_for(math.exp(high)) < target:
        pole = math.exp(high)
    else:
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if phase_for(math.exp(middle)) < target else (low, middle)
        pole = math.exp((low + high) / 2)
    fu = crossing(pole)
    gain = loop_gain(fu, transconductance, pole, total, capacitance, esr)
    return {
        "transconductance": transconductance,
        "conductance": conductance,
        "pole_hz": pole,
        "fu_hz": fu,
        "dc_db": 20 * math.log10(transconductance / total),
        "pm_deg": 180 + math.degrees(np.angle(gain)),
    }


class GateState(NamedTuple):
    gate: np.ndarray
    pull: np.ndarray
    aim: np.ndarray


class PassGate:
    """The pass gate's voltage g as a state, between the linear loop's target and the buffer's slew.

    The linear loop asks for a current, and so for a gate a(t), its aim. The follower lifts the gate
    at once, so the gate takes its aim whenever the aim lies above. Below, the gate falls no faster
    than the buffer's fixed and adaptive sinks, less the OTA's steered pull-up, discharge its
    capacitance C, helped by the OTA output, which drags the gate along through the follower's own
    capacitance C_c as it falls:

        C dg/dt >= -(I_sink(g) - I_pull) + C_c min(da/dt, 0)
        dI_pull/dt = (I_pull,rest(u) - I_pull) / tau

    Above the light-load gate g_L the pass device is in weak inversion and C gives way to C_top. The
    pull-up rests at zero from the mid-load point down, rises linearly in the sensed voltage u to
    I_pull0 at the light-load point and on to I_top at the ceiling point u_top, and stays there above.
    The pass current is its table P(g, vreg), and the gate stays below the load line's highest gate,
    where the OTA output runs out.
    """

    def __init__(self, gate, vreg, current, sink, ceiling, light_vreg, mid_vreg, light_current, top_vreg,
                 capacitance, pull_up, decay, coupling, top_capacitance, top_pull):
        self.gate_start, self.gate_step = _even(gate, "gate.gate")
        self.vreg_start, self.vreg_step = _even(vreg, "gate.vreg")
        self.table = np.asarray(current, float)
        self.sink_table = np.asarray(sink, float)
        if self.table.shape != (len(vreg), len(gate)) or self.sink_table.shape != (len(gate),):
            raise ParameterError("gate.current must hold a row for each of gate.vreg, and it and gate.sink a value for each of gate.gate")
        if np.any(np.diff(self.table, axis=1) > 0):
            raise ParameterError("the pass current rises with its gate voltage")
        if not light_vreg > mid_vreg:
            raise ParameterError(f"the light-load point ({light_vreg:.4f} V) must lie above the mid-load point ({mid_vreg:.4f} V)")
        if not top_vreg > light_vreg:
            raise ParameterError(f"the ceiling point ({top_vreg:.4f} V) must lie above the light-load point ({light_vreg:.4f} V)")
        self.ceiling = ceiling
        self.light_vreg, self.mid_vreg, self.top_vreg = light_vreg, mid_vreg, top_vreg
        self.capacitance, self.pull_up, self.decay, self.coupling, self.top_capacitance, self.top_pull = (
            np.asarray(value, float) for value in (capacitance, pull_up, decay, coupling, top_capacitance, top_pull))
        if (np.any(self.capacitance <= 0) or np.any(self.top_capacitance <= 0) or np.any(self.decay <= 0)
                or np.any(self.pull_up < 0) or np.any(self.top_pull < 0) or np.any(self.coupling < 0)):
            raise ParameterError("the gate capacitances and the pull-up's decay must be positive, the pull-ups and coupling not negative")

        # The gate for a current, row by row of vreg, on a grid even in log(current), since the pass
        # device spends a third of its gate swing below 0.1 mA in weak inversion.
        smallest = max(float(self.table.min()), SMALLEST_CURRENT)
        self.log_start = math.log(smallest)
        self.log_step = (math.log(float(self.table.max())) - self.log_start) / (INVERSE_POINTS - 1)
        levels = self.log_start + self.log_step * np.arange(INVERSE_POINTS)
        grid = self.gate_start + self.gate_step * np.arange(len(gate))
        self.inverse = np.array([np.interp(levels, np.log(np.maximum(row[::-1], smallest)), grid[::-1]) for row in self.table])
        self.light_gate = float(self.gate_for(light_current, light_vreg))

    def current(self, gate, vreg):
        """P(g, vreg)."""
        return _bilinear(self.table, self.vreg_start, self.vreg_step, vreg, self.gate_start, self.gate_step, gate)

    def gate_for(self, current, vreg):
        """The gate at which the pass device carries `current` at vreg, held below the ceiling."""
        level = np.log(np.maximum(current, SMALLEST_CURRENT))
        gate = _bilinear(self.inverse, self.vreg_start, self.vreg_step, vreg, self.log_start, self.log_step, level)
        return np.minimum(gate, self.ceiling)

    def sink(self, gate):
        position = np.clip((np.asarray(gate, float) - self.gate_start) / self.gate_step, 0, len(self.sink_table) - 1.000001)
        row = position.astype(int)
        share = position - row
        return self.sink_table[row] * (1 - share) + self.sink_table[row + 1] * share

    def resting_pull(self, sensed):
        lower = np.clip((sensed - self.mid_vreg) / (self.light_vreg - self.mid_vreg), 0.0, 1.0)
        upper = np.clip((sensed - self.light_vreg) / (self.top_vreg - self.light_vreg), 0.0, 1.0)
        return self.pull_up * lower + (self.top_pull - self.pull_up) * upper

    def rest(self, target, vreg, sensed, lanes):
        """The state at rest, the gate on its aim."""
        aim = np.broadcast_to(self.gate_for(target, vreg), (lanes,)).copy()
        return GateState(aim.copy(), np.broadcast_to(self.resting_pull(sensed), (lanes,)).copy(), aim)

    def step(self, state, target, vreg, sensed, step):
        """The state and the analog current one time step later, the linear loop asking for `target`."""
        aim = self.gate_for(target, vreg)
        capacitance = np.where(state.gate > self.light_gate, self.top_capacitance, self.capacitance)
        discharge = np.maximum(self.sink(state.gate) - state.pull, 0.0) * step / capacitance
        lowest = state.gate - discharge - self.coupling * np.maximum(state.aim - aim, 0.0)
        lagging = aim < lowest
        gate = np.where(lagging, lowest, aim)
        current = np.where(lagging, self.current(gate, vreg), target)
        rest = self.resting_pull(sensed)
        pull = rest + (state.pull - rest) * np.exp(-step / self.decay)
        return GateState(gate, pull, aim), current


# points of the inverse table, from its smallest current (1 pA at least) to its largest
INVERSE_POINTS = 2001
SMALLEST_CURRENT = 1e-12


def _even(grid, name):
    grid = np.asarray(grid, float)
    if grid.size < 2 or not np.allclose(np.diff(grid), grid[1] - grid[0], rtol=1e-6) or grid[1] <= grid[0]:
        raise ParameterError(f"{name} must rise in even steps")
    return float(grid[0]), float(grid[1] - grid[0])


def _bilinear(table, row_start, row_step, row_at, column_start, column_step, column_at):
    """Linear in both axes of a table on even grids, held at its edges."""
    rows, columns = table.shape
    row = np.clip((np.asarray(row_at, float) - row_start) / row_step, 0, rows - 1.000001)
    column = np.clip((np.asarray(column_at, float) - column_start) / column_step, 0, columns - 1.000001)
    r, c = row.astype(int), column.astype(int)
    down, across = row - r, column - c
    top = table[r, c] * (1 - across) + table[r, c + 1] * across
    bottom = table[r + 1, c] * (1 - across) + table[r + 1, c + 1] * across
    return top * (1 - down) + bottom * down


class AnalogLoop:
    def __init__(self, grid, current, light, full, capacitance, esr, array_conductance, gate=None):
        self.gate = gate
        self.grid = np.asarray(grid, float)
        self.line = np.asarray(current, float)
        self.slope_table = -np.gradient(self.line, self.grid)
        self.top = float(self.line.max())
        self.points = []
        for point in (light, full):
            slope = float(np.interp(point["vreg"], self.grid, self.slope_table))
            if slope <= 0:
                raise ParameterError(f"the load line does not fall at {point['vreg']:.4f} V")
            fitted = fit_point(slope, array_conductance(point["vreg"]), point["dc_db"], point["pm_deg"],
                               capacitance, esr)
            fitted.update(slope=slope, load=point["load"], vreg=point["vreg"])
            self.points.append(fitted)
        self.light, self.full = self.points

    @classmethod
    def from_params(cls, data, array, gate=None):
        points = [{key: number(data, "loop", name, key) for key in ("load", "vreg", "dc_db", "fu_hz", "pm_deg")}
                  for name in ("light", "full")]
        return cls(numbers(data, "loadline", "vreg"), numbers(data, "loadline", "current"), *points,
                   number(data, "load", "capacitance"), number(data, "load", "esr"), array.off_conductance,
                   gate=pass_gate(data) if gate is None else gate)

    def static(self, vreg):
        """Current supplied with vreg held, the load line."""
        return np.interp(vreg, self.grid, self.line)

    def _between(self, current, key):
        share = np.clip((current - self.light["load"]) / (self.full["load"] - self.light["load"]), 0, 1)
        return self.light[key] + share * (self.full[key] - self.light[key])

    def current(self, vreg, sensed):
        """i = I(u) + g (u - vreg): the load line acts through the pole, the output conductance at once."""
        conductance = self._between(self.static(sensed), "conductance")
        return np.clip(self.static(sensed) + conductance * (sensed - vreg), 0.0, self.top)

    def follow(self, vreg, sensed, step):
        """u after one time step: vreg through the fitted pole."""
        pole = self._between(self.static(sensed), "pole_hz")
        return sensed + (vreg - sensed) * (1 - np.exp(-2 * np.pi * pole * step))


def pass_gate(data, **fitted):
    """The pass gate from its tables, with its fitted figures, or with those given instead (for the fit)."""
    figures = {key: fitted[key] if key in fitted else number(data, "gate", key) for key in FITTED}
    light = number(data, "loop", "light", "vreg")
    light_current = float(np.interp(light, numbers(data, "loadline", "vreg"), numbers(data, "loadline", "current")))
    return PassGate(numbers(data, "gate", "gate"), numbers(data, "gate", "vreg"), numbers(data, "gate", "current", depth=2),
                    numbers(data, "gate", "sink"), number(data, "gate", "ceiling"), light, number(data, "gate", "mid_vreg"),
                    light_current, number(data, "gate", "top_vreg"), **figures)


FITTED = ("capacitance", "pull_up", "decay", "coupling", "top_capacitance", "top_pull")
