"""The 16-bit thermometer register: decisions taken at the rising edge, shifted at the falling edge."""

import numpy as np


class ThermometerRegister:
    def __init__(self, lanes):
        self.count = np.zeros(lanes, int)

    def reset(self):
        self.count[:] = 0

    def shift(self, up, down):
        """Falling edge. The clock is gated when neither flag is set, and a count is held when both are."""
        move = np.where(up & ~down, 1, 0) - np.where(down & ~up, 1, 0)
        self.count = np.clip(self.count + move, 0, 16)
        return self.count


def delays(data):
    """Falling clock edge to half a unit's current change, on and off (s).

    The clock crosses half the supply 25 ps into its 50 ps edge, then the register's bridges and
    logic, then the unit's inverter and gate, measured from on<0> to half the unit current.
    """
    block = data["delay"]
    clock = 25e-12
    register = block["register_ps"] * 1e-12
    return clock + register + block["current_on_ps"] * 1e-12, clock + register + block["current_off_ps"] * 1e-12
