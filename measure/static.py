"""Staircase of load currents: static error and array moves while frozen, then the moves on a slow fall."""

from .bench import main, need, phase_ends
from .waveform import column, count_at, move_times, moves, unit_count, worst_error


def compute(table, params):
    supply, window, top, fall_end = need(params, "vdd", "t_window", "t_top", "t_fall_end")
    ends = phase_ends(params)
    time, vreg = table["time"], column(table, "v(vreg)")
    counts = unit_count(table, supply)
    windows = [(end - window, end) for end in ends]
    # Latest move after each step of the staircase, against the time before the level's window
    levels = [(start, end) for start, end in zip(ends, ends[1:]) if end <= top * (1 + 1e-9)]
    latest = [max(move_times(time, counts, start, end), default=start) - start for start, end in levels]
    handoff = {"handoff_ns": max(latest) * 1e9,
               "handoff_room_ns": min(end - window - start for start, end in levels) * 1e9} if levels else {}
    return {
        **handoff,
        "error_mv": worst_error(time, vreg, 0.9, windows) * 1e3,
        "moves": sum(moves(time, counts, start, stop) for start, stop in windows),
        "steps": len(windows),
        "descent_moves": moves(time, counts, top, fall_end),
        # A unit that leaves and comes back on the way down is two moves more than the net change.
        "descent_extra": moves(time, counts, top, fall_end) - abs(count_at(time, counts, top) - count_at(time, counts, fall_end)),
    }


if __name__ == "__main__":
    main("static", compute)
