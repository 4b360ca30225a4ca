"""The analog loop: its DC load line behind one pole, and an output conductance, fitted to the loop gain."""

import math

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


class AnalogLoop:
    def __init__(self, grid, current, light, full, capacitance, esr, array_conductance, rise_rate=math.inf):
        self.rise_rate = rise_rate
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
    def from_params(cls, data, array):
        points = [{key: number(data, "loop", name, key) for key in ("load", "vreg", "dc_db", "fu_hz", "pm_deg")}
                  for name in ("light", "full")]
        # the slew deck's time from the step to 90 % of its swing, taken as a ramp
        rise = number(data, "slew", "rise_ns") * 1e-9
        swing = number(data, "slew", "swing_ma") * 1e-3
        if rise <= 0 or swing <= 0:
            raise ParameterError(f"slew: rise {rise:.3g} s and swing {swing:.3g} A must both be positive")
        return cls(numbers(data, "loadline", "vreg"), numbers(data, "loadline", "current"), *points,
                   number(data, "load", "capacitance"), number(data, "load", "esr"), array.off_conductance,
                   rise_rate=0.9 * swing / rise)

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

    def limit(self, previous, target, step):
        """The current rises no faster than the pass gate can fall; it drops at once."""
        return np.minimum(target, previous + self.rise_rate * step)

    def follow(self, vreg, sensed, step):
        """u after one time step: vreg through the fitted pole."""
        pole = self._between(self.static(sensed), "pole_hz")
        return sensed + (vreg - sensed) * (1 - np.exp(-2 * np.pi * pole * step))
