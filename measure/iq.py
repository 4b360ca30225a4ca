"""Controller current: supply current less load current and the load capacitor's charge."""

from .bench import main, need
from .waveform import MeasureError, column, first_rise, mean, moves, unit_count, value_at

# The top phase must end with vreg this close above vthl, or the ramp stopped short of the top
TOP_ABOVE_VTHL = 2e-3


def controller(signals, capacitance, start, stop):
    time, vreg, drawn, load = signals
    charge = capacitance * (value_at(time, vreg, stop) - value_at(time, vreg, start)) / (stop - start)
    return (-mean(time, drawn, start, stop) - mean(time, load, start, stop) - charge) * 1e6


def top_window(table, params, counts):
    """The cycles before the first up decision of the load ramp, which must find every unit off and vreg at vthl."""
    supply, fclk, cycles, opening, closing, search = need(params, "vdd", "fclk", "top_cycles", "t_top_open",
                                                          "t_top_close", "t_stop0")
    time = table["time"]
    decision = first_rise(time, column(table, "v(xdut.up)"), supply / 2, search)
    stop = decision - 1 / fclk
    start = stop - cycles / fclk
    if start < opening or stop > closing:
        raise MeasureError(f"the first up decision came at {decision * 1e9:.1f} ns, outside the slow ramp "
                           f"({opening * 1e9:.0f} to {closing * 1e9:.0f} ns)")
    if any(counts[row] for row, moment in enumerate(time) if start <= moment <= stop):
        raise MeasureError("a unit is on before the first up decision, so the top phase is not at the top")
    above = mean(time, column(table, "v(vreg)"), start, stop) - mean(time, column(table, "v(vthl)"), start, stop)
    if above > TOP_ABOVE_VTHL:
        raise MeasureError(f"vreg sits {above * 1e3:.2f} mV above vthl before the first up decision, "
                           f"so the load did not reach the top slowly")
    return decision, start, stop, above


def compute(table, params):
    supply, capacitance = need(params, "vdd", "cload")
    time, vreg = table["time"], column(table, "v(vreg)")
    signals = (time, vreg, column(table, "i(vsupply)"), column(table, "i(vload)"))
    counts = unit_count(table, supply)
    figures = {}
    for phase in (0, 1):
        start, stop = need(params, f"t_start{phase}", f"t_stop{phase}")
        figures[f"controller{phase}_ua"] = controller(signals, capacitance, start, stop)
        figures[f"moves{phase}"] = moves(time, counts, start, stop)

    decision, start, stop, above = top_window(table, params, counts)
    figures["controller_top_ua"] = controller(signals, capacitance, start, stop)
    figures["top_load_ma"] = mean(time, signals[3], start, stop) * 1e3
    figures["top_decision_ns"] = decision * 1e9
    figures["top_above_vthl_mv"] = above * 1e3
    figures["controller_ua"] = max(figures["controller0_ua"], figures["controller_top_ua"], figures["controller1_ua"])
    return figures


if __name__ == "__main__":
    main("iq", compute)
