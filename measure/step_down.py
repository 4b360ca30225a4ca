"""Load step down 10 to 0.1 mA: overshoot above V_REF, return into the dead-zone, array frozen."""

from .bench import main
from .step import step_signals
from .waveform import MeasureError, count_at, entries, last_entry, last_move, maximum, moves, value_at


def compute(table, params):
    time, vreg, counts, start, vref, low, high = step_signals(table, params)

    # settled at 10 mA
    before = value_at(time, vreg, start)
    if not low <= before <= high:
        raise MeasureError(f"vreg is {before:.4f} V at the step, outside the dead-zone, so the array had not settled at 10 mA")
    if moves(time, counts, start - 20e-9, start):
        raise MeasureError("the array still moved in the 20 ns before the step, so it had not settled at 10 mA")

    found = entries(time, vreg, low, high, start)
    settled = last_entry(time, vreg, low, high, start)
    return {
        "overshoot_mv": (maximum(time, vreg, start, time[-1]) - vref) * 1e3,
        "recovery_ns": (settled - start) * 1e9,
        "frozen_ns": (last_move(time, counts, start) - start) * 1e9,
        "moves": moves(time, counts, start, time[-1]),
        "first_entry_ns": ((found[0] if found else settled) - start) * 1e9,
        "entries": len(found),
        "units_before": count_at(time, counts, start),
        "final_units": counts[-1],
    }


if __name__ == "__main__":
    main("step_down", compute)
