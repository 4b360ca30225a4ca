"""A clocked window comparator: offset, kickback, input-referred noise and decision time, decided at the rising edge."""

import math

import numpy as np

from .params import ParameterError, number, numbers


class DecisionTime:
    """Rising clock edge to the buffered output, against overdrive, for a rising and a falling output.

    Between the measured overdrives the time is linear in log(overdrive). Below the smallest it
    follows the latch's regeneration, t = t0 + tau ln(v0 / v), with tau from the three smallest.
    """

    def __init__(self, overdrive, rise, fall):
        self.level = np.log(np.asarray(overdrive, float))
        self.times = {True: np.asarray(rise, float), False: np.asarray(fall, float)}
        if len(self.level) < 3 or np.any(np.diff(self.level) <= 0):
            raise ParameterError("decision times need three overdrives at least, rising")
        if any(len(times) != len(self.level) or np.any(times <= 0) for times in self.times.values()):
            raise ParameterError("decision times need a positive rise and fall time at every overdrive")
        self.regeneration = {rising: -np.polyfit(self.level[:3], times[:3], 1)[0] for rising, times in self.times.items()}
        if any(tau <= 0 for tau in self.regeneration.values()):
            raise ParameterError("the decision time does not grow as the overdrive shrinks")

    def delay(self, overdrive, rising):
        """Seconds from the clock edge to the output, lane by lane; a zero overdrive never decides."""
        level = np.log(np.maximum(np.asarray(overdrive, float), 1e-30))
        found = {}
        for direction, times in self.times.items():
            inside = np.interp(level, self.level, times)
            below = times[0] + self.regeneration[direction] * (self.level[0] - level)
            found[direction] = np.where(level < self.level[0], below, inside)
        return np.where(rising, found[True], found[False])


class Comparator:
    """`below` is the low comparator (up when vreg is under its threshold); otherwise it flags vreg above.

    The offset is the trip error found on a slow ramp against the ideal threshold, so it already holds
    the kickback's mean shift of the threshold net (kick), which is kept only for the record.
    """

    def __init__(self, threshold, offset, kick, noise, below, timing=None):
        self.threshold = threshold
        self.offset = np.asarray(offset, float)
        self.kick = kick
        self.noise = noise
        self.below = below
        self.timing = timing

    def decide(self, vreg, random):
        return self.edge(vreg, random)[0]

    def settled(self, vreg):
        """The decision without noise, as the output holds it after a long time at vreg."""
        trip = self.threshold + self.offset
        return np.asarray(vreg, float) < trip if self.below else np.asarray(vreg, float) > trip

    def edge(self, vreg, random):
        """One rising clock edge: the decision of every lane, and the time its buffered output takes (s)."""
        vreg = np.asarray(vreg, float)
        sensed = vreg + (random.normal(0.0, self.noise, vreg.shape) if self.noise > 0 else 0.0)
        trip = self.threshold + self.offset
        decision = sensed < trip if self.below else sensed > trip
        if self.timing is None:
            return decision, np.zeros(vreg.shape)
        return decision, self.timing.delay(np.abs(sensed - trip), decision)


class Output:
    """The comparator's output latch and buffer as the register's deadlines see them.

    The output keeps its last decision until a new one swaps it. A swap that reaches the pin after
    a deadline is missed there, so the register takes the old value, as the routed register would.
    A decision still open when the clock falls resets with the latch and leaves the output as it was.
    """

    def __init__(self, held):
        self.held = np.asarray(held, bool).copy()

    def take(self, decision, delay, deadlines, half_period):
        """The values that each deadline sees; each deadline is a pair, for a rising and a falling output (s)."""
        swapped = decision != self.held
        seen = [np.where(swapped & (delay > np.where(decision, rise, fall)), self.held, decision) for rise, fall in deadlines]
        self.held = np.where(swapped & (delay < half_period), decision, self.held)
        return seen


def timing(data, side):
    """The decision times of the low or the high comparator from model parameters."""
    return DecisionTime(np.asarray(numbers(data, "decision", "overdrive_mv"), float) * 1e-3,
                        np.asarray(numbers(data, "decision", side, "rise_ns"), float) * 1e-9,
                        np.asarray(numbers(data, "decision", side, "fall_ns"), float) * 1e-9)


def preamp_lag(phase, frequency):
    """The delay that a ramp of vreg sees through the preamplifier (s), from the phase of its gain (rad)
    at a frequency far below its poles: the gain's group delay there, the sum of its time constants.

    The phase must lag and stay within 0.2 rad, where -phase / (2 pi f) is within 1.5 % of the group delay.
    """
    phase, frequency = float(phase), float(frequency)
    if not (frequency > 0 and -0.2 <= phase < 0):
        raise ParameterError(f"the preamplifier's phase of {phase:g} rad at {frequency:g} Hz is no small lag")
    return -phase / (2 * math.pi * frequency)


def deadlines(data):
    """When each copy of up and down must be at the register's pin, after the rising edge: the clock gate's, the flip-flops' (s)."""
    half = 0.5 / number(data, "fclk")
    return [(half - number(data, "delay", f"{role}_rise_ps") * 1e-12, half - number(data, "delay", f"{role}_fall_ps") * 1e-12)
            for role in ("gate", "data")]


def pair(data, half_width=None, low_offset=None, high_offset=None):
    """The two comparators of the window from model parameters, optionally with another half-width or offsets (V)."""
    vref = data["vref"]
    half_width = data["dz"] if half_width is None else half_width
    block = data["comparator"]
    noise = block["noise_uv"] * 1e-6
    low = Comparator(vref - half_width, block["low_offset_mv"] * 1e-3 if low_offset is None else low_offset,
                     block["low_kick_mv"] * 1e-3, noise, below=True, timing=timing(data, "low"))
    high = Comparator(vref + half_width, block["high_offset_mv"] * 1e-3 if high_offset is None else high_offset,
                      block["high_kick_mv"] * 1e-3, noise, below=False, timing=timing(data, "high"))
    return low, high
