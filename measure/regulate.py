"""Settled output error after power-up and after each load phase."""

from .bench import main, need, phase_ends
from .waveform import MeasureError, column, count_at, moves, unit_count, value_at, worst_error


def compute(table, params):
    vref, dz, supply, clock, release = need(params, "vref", "dz", "vdd", "fclk", "t_release")
    ends = phase_ends(params)
    time, vreg = table["time"], column(table, "v(vreg)")
    counts = unit_count(table, supply)
    window = 100 / clock
    figures = {"release_margin_mv": (value_at(time, vreg, release) - (vref - dz)) * 1e3}
    if figures["release_margin_mv"] <= 0:
        raise MeasureError("rst_n was released before the analog loop brought vreg above vthl")
    for phase, end in enumerate(ends):
        figures[f"error{phase}_mv"] = worst_error(time, vreg, vref, [(end - window, end)]) * 1e3
        figures[f"moves{phase}"] = moves(time, counts, end - window, end)
        figures[f"units{phase}"] = count_at(time, counts, end)
    figures["error_mv"] = max(figures[f"error{phase}_mv"] for phase in range(len(ends)))
    return figures


if __name__ == "__main__":
    main("regulate", compute)
