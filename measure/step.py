"""Load step 0.1 to 10 mA: recovery into the dead-zone, array frozen, droop."""

from .bench import main, need
from .waveform import MeasureError, column, entries, highest, last_entry, last_move, minimum, moves, unit_count, value_at


def step_signals(table, params):
    """Time, vreg, unit count, step time, V_REF and the dead-zone edges of a step deck's run."""
    vref, dz, supply, start = need(params, "vref", "dz", "vdd", "t_step")
    return table["time"], column(table, "v(vreg)"), unit_count(table, supply), start, vref, vref - dz, vref + dz


def compute(table, params):
    time, vreg, counts, start, vref, low, high = step_signals(table, params)
    # Settled before the step: above vthl with the array still for 20 ns. vreg may sit above vthh with
    # every unit off, which is the light-load error that the offset bench holds, not a start-up fault.
    before = value_at(time, vreg, start)
    if before < low:
        raise MeasureError(f"vreg is {before:.4f} V at the step, below the dead-zone, so the run did not settle before it")
    if moves(time, counts, start - 20e-9, start):
        raise MeasureError("the array still moved in the 20 ns before the step, so the run did not settle before it")
    found = entries(time, vreg, low, high, start)
    settled = last_entry(time, vreg, low, high, start)
    frozen = last_move(time, counts, start)
    return {
        "recovery_ns": (settled - start) * 1e9,
        "frozen_ns": (frozen - start) * 1e9,
        "droop_mv": (vref - minimum(time, vreg, start, time[-1])) * 1e3,
        "first_entry_ns": ((found[0] if found else settled) - start) * 1e9,
        "entries": len(found),
        "max_units": highest(counts, time, start),
        "moves": moves(time, counts, start, time[-1]),
        "final_units": counts[-1],
    }


if __name__ == "__main__":
    main("step", compute)
