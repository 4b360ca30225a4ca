"""Controller current: supply current less load current and the load capacitor's charge."""

from .bench import main, need
from .waveform import column, mean, moves, unit_count, value_at


def compute(table, params):
    supply, capacitance = need(params, "vdd", "cload")
    time, vreg = table["time"], column(table, "v(vreg)")
    drawn, load = column(table, "i(vsupply)"), column(table, "i(vload)")
    counts = unit_count(table, supply)
    figures = {}
    for phase in (0, 1):
        start, stop = need(params, f"t_start{phase}", f"t_stop{phase}")
        charge = capacitance * (value_at(time, vreg, stop) - value_at(time, vreg, start)) / (stop - start)
        figures[f"controller{phase}_ua"] = (-mean(time, drawn, start, stop) - mean(time, load, start, stop) - charge) * 1e6
        figures[f"moves{phase}"] = moves(time, counts, start, stop)
    figures["controller_ua"] = max(figures["controller0_ua"], figures["controller1_ua"])
    return figures


if __name__ == "__main__":
    main("iq", compute)
