"""Ripple at 5 mA over 200 clock cycles."""

from .bench import main, need
from .waveform import column, moves, peak_to_peak, unit_count


def compute(table, params):
    supply, start, stop = need(params, "vdd", "t_start", "t_stop")
    time, vreg = table["time"], column(table, "v(vreg)")
    counts = unit_count(table, supply)
    return {
        "vpp_mv": peak_to_peak(time, vreg, start, stop) * 1e3,
        "moves": moves(time, counts, start, stop),
        "units": counts[-1],
    }


if __name__ == "__main__":
    main("ripple", compute)
