"""Staircase of load currents: static error and array moves while frozen."""

from .bench import main, need, phase_ends
from .waveform import column, moves, unit_count, worst_error


def compute(table, params):
    supply, clock = need(params, "vdd", "fclk")
    ends = phase_ends(params)
    time, vreg = table["time"], column(table, "v(vreg)")
    counts = unit_count(table, supply)
    window = 50 / clock
    windows = [(end - window, end) for end in ends]
    return {
        "error_mv": worst_error(time, vreg, 0.9, windows) * 1e3,
        "moves": sum(moves(time, counts, start, stop) for start, stop in windows),
        "steps": len(windows),
    }


if __name__ == "__main__":
    main("static", compute)
