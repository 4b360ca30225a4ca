"""A clocked window comparator: offset, kickback and input-referred noise, decided at the rising edge."""

import numpy as np


class Comparator:
    """`below` is the low comparator (up when vreg is under its threshold); otherwise it flags vreg above.

    The offset is the trip error found on a slow ramp against the ideal threshold, so it already holds
    the kickback's mean shift of the threshold net (kick), which is kept only for the record.
    """

    def __init__(self, threshold, offset, kick, noise, below):
        self.threshold = threshold
        self.offset = np.asarray(offset, float)
        self.kick = kick
        self.noise = noise
        self.below = below

    def decide(self, vreg, random):
        vreg = np.asarray(vreg, float)
        sensed = vreg + (random.normal(0.0, self.noise, vreg.shape) if self.noise > 0 else 0.0)
        trip = self.threshold + self.offset
        return sensed < trip if self.below else sensed > trip


def pair(data, half_width=None, low_offset=None, high_offset=None):
    """The two comparators of the window from model parameters, optionally with another half-width or offsets (V)."""
    vref = data["vref"]
    half_width = data["dz"] if half_width is None else half_width
    block = data["comparator"]
    noise = block["noise_uv"] * 1e-6
    low = Comparator(vref - half_width, block["low_offset_mv"] * 1e-3 if low_offset is None else low_offset,
                     block["low_kick_mv"] * 1e-3, noise, below=True)
    high = Comparator(vref + half_width, block["high_offset_mv"] * 1e-3 if high_offset is None else high_offset,
                      block["high_kick_mv"] * 1e-3, noise, below=False)
    return low, high
