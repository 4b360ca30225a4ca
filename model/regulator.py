"""The regulator: both loops driving 1 nF with its series resistance, stepped with the clock."""

import math

import numpy as np

from . import comparator
from .analog import AnalogLoop
from .array import PowerArray
from .register import ThermometerRegister, delays

# The clock source's 50 ps edges cross half the supply 25 ps after the edge starts, and the grid is
# placed so that every crossing falls on a sample: rising at 1.025 ns + k/fclk, falling 1 ns later.
EDGE = 25e-12


class Regulator:
    def __init__(self, data, lanes=1, substeps=20, half_width=None, low_offset=None, high_offset=None,
                 loop_offset=None, seed=1, noise=True, frozen_analog=False):
        self.data = data
        self.lanes = lanes
        self.vref = data["vref"]
        self.vdd = data["vdd"]
        self.half_width = data["dz"] if half_width is None else half_width
        self.period = 1 / data["fclk"]
        self.substeps = substeps
        self.dt = self.period / 2 / substeps
        self.capacitance = data["load"]["capacitance"]
        self.esr = data["load"]["esr"]

        self.array = PowerArray.from_params(data)
        self.analog = AnalogLoop.from_params(data, self.array)
        self.low, self.high = comparator.pair(data, self.half_width, low_offset, high_offset)
        self.deadlines = comparator.deadlines(data)
        if not noise:
            self.low.noise = self.high.noise = 0.0
        self.loop_offset = np.zeros(lanes) if loop_offset is None else np.asarray(loop_offset, float)
        delay_on, delay_off = delays(data)
        # A unit may change after the next rising edge (the routed register takes about 1 ns), but it
        # must change before the next falling edge, since only one change per lane is kept in flight.
        self.shift_on = int(round((delay_on - EDGE) / self.dt))
        self.shift_off = int(round((delay_off - EDGE) / self.dt))
        if max(self.shift_on, self.shift_off) >= 2 * substeps:
            raise ValueError("a unit changes more than one clock period after the falling edge")
        # the comparators see vreg through one pole with the preamplifier's delay to a ramp
        self.preamp_lag = data["comparator"]["preamp_lag_ns"] * 1e-9
        if self.preamp_lag <= 0:
            raise ValueError("the preamplifier's delay must be positive")
        self.random = np.random.default_rng(seed)
        self.frozen_analog = frozen_analog

    def settled_vreg(self, load):
        """vreg with every unit off and the analog loop at rest, by bisection over lanes."""
        load = np.broadcast_to(np.asarray(load, float), (self.lanes,))
        low = np.full(self.lanes, self.analog.grid[0])
        high = np.full(self.lanes, self.analog.grid[-1])
        for _ in range(50):
            middle = (low + high) / 2
            supplied = self.analog.static(middle - self.loop_offset) + self.array.current(np.zeros(self.lanes, int), middle)
            surplus = supplied > load
            low, high = np.where(surplus, middle, low), np.where(surplus, high, middle)
        return (low + high) / 2

    def sensed_for(self, analog):
        """The sensed voltage u at which the analog loop's load line supplies `analog`.

        At rest (u = vreg) the loop then supplies exactly that current. A bisection on the whole
        target would not do, since above the light load the load line falls more slowly than the
        output conductance rises, and the target no longer falls with u.
        """
        return np.interp(analog, self.analog.line[::-1], self.analog.grid[::-1]) + self.loop_offset

    def run(self, load, stop, release=0.0, mark=None, record=False, quiet=20e-9, count=0, state=None):
        """Run to `stop` from rest at load(start), the register holding `count`; rst_n released at `release`.

        load(t) gives the load current of every lane. After `mark` the lowest vreg, the last sample
        outside the dead-zone, the last array move and the number of moves are kept for each lane, and
        the moves in the `quiet` time before `mark` are counted to show whether the lane had settled.
        A `state` (vreg, units and analog current, as taken from a transistor run) replaces the rest:
        the sensed voltage is placed where the load line supplies that current, and the gate follows.
        """
        lanes, dt = self.lanes, self.dt
        start = EDGE
        steps = int(math.floor((stop - start) / dt)) + 1
        mark = stop if mark is None else mark
        low_edge, high_edge = self.vref - self.half_width, self.vref + self.half_width

        # state
        if state is None:
            vreg = self.settled_vreg(load(start))
            sensed = vreg.copy()
        else:
            vreg = np.full(lanes, state.vreg)
            sensed = np.full(lanes, self.sensed_for(state.analog))
            count = state.units
        stored = vreg.copy()
        seen = vreg.copy()
        lag = 1 - math.exp(-dt / self.preamp_lag)
        register = ThermometerRegister(lanes)
        register.count[:] = count
        count = register.count.copy()
        resting = self.analog.current(vreg - self.loop_offset, sensed - self.loop_offset)
        analog = resting.copy()
        gate = self.analog.gate.rest(resting, vreg, sensed - self.loop_offset, lanes)
        outputs = comparator.Output(self.low.settled(vreg)), comparator.Output(self.high.settled(vreg))
        up = down = up_gate = down_gate = np.zeros(lanes, bool)
        pending = count.copy()

        # results
        lowest = np.full(lanes, np.inf)
        last_outside = np.full(lanes, -np.inf)
        last_move = np.full(lanes, -np.inf)
        moves = np.zeros(lanes, int)
        early_moves = np.zeros(lanes, int)
        if record:
            times = start + dt * np.arange(steps)
            trace = np.empty((steps, lanes))
            counts = np.empty((steps, lanes), np.int8)
            currents = np.empty((steps, lanes))

        per_period = 2 * self.substeps
        first_rise = int(round((self.period / 2 + EDGE - start) / dt))
        for index in range(steps):
            time = start + index * dt

            # clock events: decide at the rising edge, shift at the falling edge
            phase = (index - first_rise) % per_period if index >= first_rise else -1
            if phase == 0:
                up_gate, up = outputs[0].take(*self.low.edge(seen, self.random), self.deadlines, self.period / 2)
                down_gate, down = outputs[1].take(*self.high.edge(seen, self.random), self.deadlines, self.period / 2)
            elif phase == self.substeps:
                if time < release:
                    register.reset()
                else:
                    # the falling edge passes the clock gate only if its copies asked for a move
                    enabled = up_gate | down_gate
                    register.shift(up & enabled, down & enabled)
                pending = register.count.copy()
            if index >= first_rise + self.substeps:
                if phase == (self.substeps + self.shift_on) % per_period:
                    count = np.where(pending > count, pending, count)
                if phase == (self.substeps + self.shift_off) % per_period:
                    count = np.where(pending < count, pending, count)

            # currents and the output node
            offset = self.loop_offset
            if self.frozen_analog:
                analog = resting
            else:
                target = self.analog.current(vreg - offset, sensed - offset)
                gate, analog = self.analog.gate.step(gate, target, vreg, sensed - offset, dt)
            supplied = self.array.current(count, vreg) + analog
            net = supplied - load(time)
            sensed = self.analog.follow(vreg - offset, sensed - offset, dt) + offset
            stored = stored + net * dt / self.capacitance
            vreg = stored + net * self.esr
            seen = seen + (vreg - seen) * lag

            if record:
                trace[index] = vreg
                counts[index] = count
                currents[index] = analog
            if mark - quiet <= time < mark and index:
                early_moves += count != previous
            if time >= mark:
                lowest = np.minimum(lowest, vreg)
                outside = (vreg < low_edge) | (vreg > high_edge)
                last_outside = np.where(outside, time, last_outside)
                if index:
                    moved = count != previous
                    last_move = np.where(moved, time, last_move)
                    moves += moved
            previous = count

        result = {"lowest": lowest, "last_outside": last_outside, "last_move": last_move, "moves": moves, "early_moves": early_moves,
                  "final_vreg": vreg, "final_count": count, "mark": mark, "dt": dt}
        if record:
            result.update(time=times, vreg=trace, count=counts, analog=currents)
        return result


def step_load(before, after, at, edge=1e-9):
    """A load step with a linear edge, per lane."""
    before, after = np.asarray(before, float), np.asarray(after, float)

    def load(time):
        share = min(max((time - at) / edge, 0.0), 1.0)
        return before + (after - before) * share

    return load


def table(result, vdd, lane=0):
    """A trace in the form that measure/step.py reads from ngspice's wrdata."""
    counts = result["count"][:, lane]
    columns = {"time": result["time"].tolist(), "v(vreg)": result["vreg"][:, lane].tolist()}
    for bit in range(16):
        columns[f"v(xdut.on{bit})"] = np.where(counts > bit, vdd, 0.0).tolist()
    columns["i(v.xdut.vanalog)"] = result["analog"][:, lane].tolist()
    return columns
