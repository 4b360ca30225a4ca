"""The quantised power array: sixteen unit currents against vin and vreg, on tables from DC sweeps."""

import numpy as np

from .params import ParameterError, numbers


class PowerArray:
    def __init__(self, grid, supplies, units, off, supply):
        self.grid = np.asarray(grid, float)
        supplies = np.asarray(supplies, float)
        units = np.asarray(units, float)
        off = np.asarray(off, float)
        if not supplies[0] <= supply <= supplies[-1]:
            raise ParameterError(f"supply {supply} V lies outside the swept {supplies[0]} to {supplies[-1]} V")

        # unit tables at this supply, linear between the swept supplies
        self.units = np.array([[np.interp(supply, supplies, units[:, unit, row]) for row in range(len(self.grid))]
                               for unit in range(16)])
        self.off = np.array([np.interp(supply, supplies, off[:, row]) for row in range(len(self.grid))])

        # cumulative table: row n is the array's current with units 0 to n-1 on
        self.cumulative = self.off + np.vstack([np.zeros(len(self.grid)), np.cumsum(self.units, axis=0)])
        self.step = self.grid[1] - self.grid[0]
        if not np.allclose(np.diff(self.grid), self.step):
            raise ParameterError("array.vreg must be evenly spaced")

    @classmethod
    def from_params(cls, data, supply=None):
        return cls(numbers(data, "array", "vreg"), numbers(data, "array", "vin"),
                   numbers(data, "array", "units", depth=3), numbers(data, "array", "off", depth=2),
                   data["vdd"] if supply is None else supply)

    def current(self, count, vreg):
        """Current into vreg with units 0 to count-1 on, elementwise over arrays of lanes."""
        count = np.asarray(count, int)
        position = np.clip((np.asarray(vreg, float) - self.grid[0]) / self.step, 0, len(self.grid) - 1.000001)
        row = position.astype(int)
        share = position - row
        return self.cumulative[count, row] * (1 - share) + self.cumulative[count, row + 1] * share

    def unit_current(self, unit, vreg):
        return float(np.interp(vreg, self.grid, self.units[unit]))

    def weakest(self, vreg):
        return min(self.unit_current(unit, vreg) for unit in range(16))

    def off_conductance(self, vreg):
        """Slope of the leakage with every unit off, as a positive conductance."""
        return float(-np.interp(vreg, self.grid, np.gradient(self.off, self.grid)))
