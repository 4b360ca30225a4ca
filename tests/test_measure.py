"""Known answers for the top-level post scripts."""

import pytest

from measure import iq, regulate, ripple, static, step
from measure.bench import phase_ends
from measure.waveform import MeasureError, first_rise, last_entry, moves, read_params, read_table, worst_error

NS = 1e-9
VDD = 1.2


def table_of(time, vreg, counts, **extra):
    """A table as wrdata writes it: vreg and sixteen thermometer bits."""
    table = {"time": list(time), "v(vreg)": list(vreg)}
    for bit in range(16):
        table[f"v(xdut.on{bit})"] = [VDD if count > bit else 0.0 for count in counts]
    table.update(extra)
    return table


def ramp(points):
    """Piecewise-linear samples every 0.5 ns through (time_ns, value) corners."""
    times, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        steps = int(round((t1 - t0) / 0.5))
        for k in range(steps):
            times.append((t0 + 0.5 * k) * NS)
            values.append(v0 + (v1 - v0) * k / steps)
    times.append(points[-1][0] * NS)
    values.append(points[-1][1])
    return times, values


def staircase(time, changes):
    """Unit count over time from (time_ns, count) changes."""
    counts, current = [], 0
    for moment in time:
        for at, count in changes:
            if moment >= at * NS:
                current = count
        counts.append(current)
    return counts


# A step at 100 ns: droop to 0.75 V, back inside at 140 ns, overshoot above 0.925 V, last entry at 180 ns.
STEP_CORNERS = [(0, 0.9), (100, 0.9), (120, 0.75), (140, 0.875), (160, 0.95), (180, 0.925), (200, 0.91), (400, 0.9)]


def test_step_known_answer():
    time, vreg = ramp(STEP_CORNERS)
    counts = staircase(time, [(0, 0), (104, 1), (106, 2), (150, 9), (170, 8), (190, 7)])
    figures = step.compute(table_of(time, vreg, counts), {"vref": 0.9, "dz": 0.025, "vdd": VDD, "t_step": 100 * NS})
    assert figures["recovery_ns"] == pytest.approx(80, abs=0.6)
    assert figures["first_entry_ns"] == pytest.approx(40, abs=0.6)
    assert figures["droop_mv"] == pytest.approx(150, abs=0.5)
    assert figures["frozen_ns"] == pytest.approx(90, abs=0.6)
    assert figures["max_units"] == 9
    assert figures["moves"] == 5
    assert figures["entries"] == 2


def test_step_ending_outside_fails():
    time, vreg = ramp([(0, 0.9), (100, 0.9), (120, 0.8), (400, 0.86)])
    counts = staircase(time, [(0, 0)])
    with pytest.raises(MeasureError):
        step.compute(table_of(time, vreg, counts), {"vref": 0.9, "dz": 0.025, "vdd": VDD, "t_step": 100 * NS})


def test_step_unsettled_before_the_step_fails():
    time, vreg = ramp([(0, 0.8), (100, 0.86), (120, 0.9), (400, 0.9)])
    counts = staircase(time, [(0, 0)])
    with pytest.raises(MeasureError, match="below the dead-zone"):
        step.compute(table_of(time, vreg, counts), {"vref": 0.9, "dz": 0.025, "vdd": VDD, "t_step": 100 * NS})
    time, vreg = ramp(STEP_CORNERS)
    counts = staircase(time, [(0, 0), (90, 1)])
    with pytest.raises(MeasureError, match="still moved"):
        step.compute(table_of(time, vreg, counts), {"vref": 0.9, "dz": 0.025, "vdd": VDD, "t_step": 100 * NS})


def test_step_from_above_the_window_with_every_unit_off():
    # Light load left vreg at 0.93 V with no unit to remove; the step still recovers at 160 ns.
    time, vreg = ramp([(0, 0.93), (100, 0.93), (120, 0.8), (160, 0.9), (400, 0.9)])
    counts = staircase(time, [(0, 0), (104, 1), (106, 2)])
    figures = step.compute(table_of(time, vreg, counts), {"vref": 0.9, "dz": 0.025, "vdd": VDD, "t_step": 100 * NS})
    assert figures["recovery_ns"] == pytest.approx(50, abs=0.6)
    assert figures["droop_mv"] == pytest.approx(100, abs=0.5)


def test_step_missing_parameter_fails():
    time, vreg = ramp(STEP_CORNERS)
    with pytest.raises(MeasureError):
        step.compute(table_of(time, vreg, [0] * len(time)), {"vref": 0.9, "dz": 0.025, "vdd": VDD})


def test_last_entry_from_above_and_below():
    time, rising = ramp([(0, 0.8), (10, 0.9), (20, 0.9)])
    _, falling = ramp([(0, 1.0), (10, 0.9), (20, 0.9)])
    # Entry at vthl (0.875) comes at 7.5 ns from below, entry at vthh (0.925) at 7.5 ns from above.
    assert last_entry(time, rising, 0.875, 0.925, 0) == pytest.approx(7.5 * NS, abs=0.01 * NS)
    assert last_entry(time, falling, 0.875, 0.925, 0) == pytest.approx(7.5 * NS, abs=0.01 * NS)


def test_moves_counts_both_directions_in_window():
    time = [k * NS for k in range(20)]
    counts = [0, 1, 2, 3, 3, 3, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3]
    assert moves(time, counts, 0, 19 * NS) == 5
    assert moves(time, counts, 11 * NS, 19 * NS) == 0


def test_worst_error_takes_largest_in_either_order():
    time = [k * NS for k in range(10)]
    values = [0.9, 0.91, 0.9, 0.9, 0.9, 0.9, 0.87, 0.9, 0.9, 0.9]
    first, second = (0, 3 * NS), (5 * NS, 9 * NS)
    assert worst_error(time, values, 0.9, [first, second]) * 1e3 == pytest.approx(30)
    assert worst_error(time, values, 0.9, [second, first]) * 1e3 == pytest.approx(30)


def test_window_outside_run_fails():
    time = [k * NS for k in range(10)]
    with pytest.raises(MeasureError):
        worst_error(time, [0.9] * 10, 0.9, [(5 * NS, 20 * NS)])


def test_regulate_takes_worst_phase():
    time, vreg = ramp([(0, 0.0), (200, 0.9), (600, 0.9), (700, 0.89), (1000, 0.89), (1100, 0.912), (1400, 0.912)])
    counts = staircase(time, [(0, 0), (650, 5), (1050, 3)])
    params = {"vref": 0.9, "dz": 0.025, "vdd": VDD, "fclk": 500e6, "t_release": 300 * NS,
              "t_end0": 600 * NS, "t_end1": 1000 * NS, "t_end2": 1400 * NS}
    figures = regulate.compute(table_of(time, vreg, counts), params)
    assert figures["error0_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["error1_mv"] == pytest.approx(10)
    assert figures["error2_mv"] == pytest.approx(12)
    assert figures["error_mv"] == pytest.approx(12)
    assert figures["units1"] == 5 and figures["units2"] == 3
    reordered = dict(params, t_end1=1400 * NS, t_end2=1000 * NS)
    assert regulate.compute(table_of(time, vreg, counts), reordered)["error_mv"] == pytest.approx(12)


def test_regulate_early_release_fails():
    time, vreg = ramp([(0, 0.0), (200, 0.9), (600, 0.9)])
    params = {"vref": 0.9, "dz": 0.025, "vdd": VDD, "fclk": 500e6, "t_release": 100 * NS, "t_end0": 600 * NS}
    with pytest.raises(MeasureError):
        regulate.compute(table_of(time, vreg, [0] * len(time)), params)


def test_phase_ends_need_every_index():
    with pytest.raises(MeasureError):
        phase_ends({"t_end0": 1.0, "t_end2": 2.0})
    assert phase_ends({"t_end10": 3.0, "t_end2": 1.0, "t_end1": 0.5, "t_end0": 0.1, **{f"t_end{k}": 2.0 for k in range(3, 10)}})[-1] == 3.0


def test_static_counts_moves_only_inside_windows():
    time, vreg = ramp([(0, 0.9), (100, 0.88), (300, 0.92), (400, 0.905)])
    counts = staircase(time, [(0, 2), (50, 3), (250, 4), (390, 5)])
    params = {"vdd": VDD, "t_window": 100 * NS, "t_end0": 200 * NS, "t_end1": 400 * NS, "t_top": 200 * NS, "t_fall_end": 400 * NS}
    figures = static.compute(table_of(time, vreg, counts), params)
    # Windows are the last 100 ns of each step: 100-200 ns and 300-400 ns.
    assert figures["moves"] == 1
    assert figures["error_mv"] == pytest.approx(20, abs=0.1)

    # Windows of 50 ns, 150-200 ns and 350-400 ns: the move at 390 ns still counts, and the worst
    # error is now 0.9125 V at 350 ns, since vreg is back at 0.89 V by 150 ns.
    figures = static.compute(table_of(time, vreg, counts), {**params, "t_window": 50 * NS})
    assert figures["moves"] == 1
    assert figures["error_mv"] == pytest.approx(12.5, abs=0.1)


@pytest.mark.parametrize("changes, latest", [([(0, 2), (250, 3), (330, 4)], 150), ([(0, 2), (120, 3), (480, 4)], 180)])
def test_static_latest_handoff(changes, latest):
    # A first level to 100 ns, then steps at 100 and 300 ns, each level judged over its last 100 ns
    time, vreg = ramp([(0, 0.9), (600, 0.9)])
    params = {"vdd": VDD, "t_window": 100 * NS, "t_end0": 100 * NS, "t_end1": 300 * NS, "t_end2": 500 * NS,
              "t_top": 500 * NS, "t_fall_end": 600 * NS}
    figures = static.compute(table_of(time, vreg, staircase(time, changes)), params)
    assert figures["handoff_ns"] == pytest.approx(latest, abs=0.6)
    assert figures["handoff_room_ns"] == pytest.approx(100)


def test_static_without_window_fails():
    time, vreg = ramp([(0, 0.9), (400, 0.9)])
    params = {"vdd": VDD, "t_end0": 200 * NS, "t_top": 200 * NS, "t_fall_end": 400 * NS}
    with pytest.raises(MeasureError, match="t_window"):
        static.compute(table_of(time, vreg, [0] * len(time)), params)


def test_static_descent_counts_returning_units():
    time, vreg = ramp([(0, 0.9), (600, 0.9)])
    params = {"vdd": VDD, "t_window": 50 * NS, "t_end0": 100 * NS, "t_top": 100 * NS, "t_fall_end": 600 * NS}
    clean = staircase(time, [(0, 5), (200, 4), (300, 3), (400, 2), (450, 1), (500, 0)])
    returning = staircase(time, [(0, 5), (200, 4), (300, 3), (350, 4), (400, 3), (450, 2), (500, 1)])
    assert static.compute(table_of(time, vreg, clean), params)["descent_extra"] == 0
    figures = static.compute(table_of(time, vreg, returning), params)
    assert figures["descent_moves"] == 6
    assert figures["descent_extra"] == 2


def test_ripple_peak_to_peak():
    time, vreg = ramp([(0, 0.9), (10, 0.904), (20, 0.897), (30, 0.9)])
    figures = ripple.compute(table_of(time, vreg, [4] * len(time)), {"vdd": VDD, "t_start": 0, "t_stop": 30 * NS})
    assert figures["vpp_mv"] == pytest.approx(7)
    assert figures["moves"] == 0


IQ_PARAMS = {"vdd": VDD, "cload": 1e-9, "fclk": 500e6, "top_cycles": 5, "t_start0": 20 * NS, "t_stop0": 100 * NS,
             "t_top_open": 300 * NS, "t_top_close": 1000 * NS, "t_start1": 1100 * NS, "t_stop1": 1300 * NS}


def iq_run(vreg_corners, up_at, units_at=None, controller=(250e-6, 400e-6, 300e-6)):
    """A run of the iq deck: vreg through its corners, up rising at up_at ns and units on from units_at ns.

    The controller draws the first current up to 200 ns, rises to the second by 600 ns and holds it to
    1000 ns, then draws the third. The supply also carries the load and the load capacitor's charge.
    """
    time, vreg = ramp(vreg_corners)
    _, load = ramp([(0, 0.1e-3), (200, 0.1e-3), (710, 6e-3), (1000, 8e-3), (1001, 10e-3), (1400, 10e-3)])
    _, own = ramp([(0, controller[0]), (200, controller[0]), (600, controller[1]), (1000, controller[1]),
                   (1001, controller[2]), (1400, controller[2])])
    slope = [(vreg[min(row + 1, len(time) - 1)] - vreg[max(row - 1, 0)])
             / (time[min(row + 1, len(time) - 1)] - time[max(row - 1, 0)]) for row in range(len(time))]
    drawn = [-(i + c + 1e-9 * s) for i, c, s in zip(load, own, slope)]
    up = [VDD if moment >= up_at * NS else 0.0 for moment in time]
    units_at = up_at + 2 if units_at is None else units_at
    counts = [1 if moment >= units_at * NS else 0 for moment in time]
    return table_of(time, vreg, counts, **{"i(vsupply)": drawn, "i(vload)": load, "v(vthl)": [0.875] * len(time),
                                           "v(xdut.up)": up})


# vreg falls 24.5 mV over the slow ramp, which discharges 1 nF at 49 uA, and comes within 0.2 mV of vthl
# (0.875 V) when up rises at 711 ns. The top phase is then 699 to 709 ns.
TOP = [(0, 0.9), (200, 0.9), (700, 0.8755), (710, 0.8752), (712, 0.874), (1400, 0.874)]


def test_iq_top_phase_known_answer():
    figures = iq.compute(iq_run(TOP, 711), IQ_PARAMS)
    assert figures["controller0_ua"] == pytest.approx(250, abs=0.5)
    assert figures["controller_top_ua"] == pytest.approx(400, abs=0.5)
    assert figures["controller1_ua"] == pytest.approx(300, abs=0.5)
    assert figures["controller_ua"] == pytest.approx(400, abs=0.5)
    assert figures["top_decision_ns"] == pytest.approx(711, abs=0.5)
    assert figures["top_above_vthl_mv"] == pytest.approx(0.381, abs=0.01)
    assert figures["top_load_ma"] == pytest.approx(5.93, abs=0.01)


@pytest.mark.parametrize("currents, phase", [((450e-6, 400e-6, 300e-6), "controller0_ua"),
                                             ((250e-6, 400e-6, 450e-6), "controller1_ua")])
def test_iq_takes_the_largest_phase(currents, phase):
    figures = iq.compute(iq_run(TOP, 711, controller=currents), IQ_PARAMS)
    assert figures[phase] == pytest.approx(450, abs=0.5)
    assert figures["controller_ua"] == pytest.approx(450, abs=0.5)


def test_iq_top_phase_with_a_unit_on_fails():
    with pytest.raises(MeasureError, match="unit is on"):
        iq.compute(iq_run(TOP, 711, units_at=705), IQ_PARAMS)


def test_iq_ramp_that_stops_short_fails():
    # The load holds below the top and vreg 5 mV above vthl, so the first up comes with the 10 mA step,
    # or with a decision that noise forces earlier.
    short = [(0, 0.9), (200, 0.9), (700, 0.880), (1000, 0.880), (1003, 0.870), (1400, 0.870)]
    with pytest.raises(MeasureError, match="outside the slow ramp"):
        iq.compute(iq_run(short, 1003.5), IQ_PARAMS)
    with pytest.raises(MeasureError, match="5.00 mV above vthl"):
        iq.compute(iq_run(short, 900), IQ_PARAMS)


def test_iq_load_that_jumps_past_the_top_fails():
    jump = [(0, 0.9), (200, 0.9), (700, 0.885), (702, 0.870), (1400, 0.870)]
    with pytest.raises(MeasureError, match="above vthl"):
        iq.compute(iq_run(jump, 702.5), IQ_PARAMS)


def test_iq_top_outside_the_slow_ramp_fails():
    early = [(0, 0.9), (200, 0.9), (250, 0.874), (1400, 0.874)]
    with pytest.raises(MeasureError, match="outside the slow ramp"):
        iq.compute(iq_run(early, 251), IQ_PARAMS)
    with pytest.raises(MeasureError, match="never rises"):
        iq.compute(iq_run(TOP, 2000), IQ_PARAMS)


def test_first_rise():
    time, up = ramp([(0, 0.0), (10, 0.0), (11, VDD), (20, VDD), (21, 0.0), (30, 0.0), (31, VDD), (40, VDD)])
    assert first_rise(time, up, VDD / 2, 0) == pytest.approx(10.5 * NS)
    assert first_rise(time, up, VDD / 2, 25 * NS) == pytest.approx(30.5 * NS)
    with pytest.raises(MeasureError, match="already"):
        first_rise(time, up, VDD / 2, 15 * NS)
    with pytest.raises(MeasureError, match="never rises"):
        first_rise(time, [0.0] * len(time), VDD / 2, 0)


def test_iq_up_high_from_the_start_fails():
    # An up column stuck high, as a swapped or inverted probe would give, has no first decision.
    with pytest.raises(MeasureError, match="already"):
        iq.compute(iq_run(TOP, 0), IQ_PARAMS)


def test_iq_needs_the_decision_and_threshold():
    table = iq_run(TOP, 711)
    del table["v(xdut.up)"]
    with pytest.raises(MeasureError):
        iq.compute(table, IQ_PARAMS)
    table = iq_run(TOP, 711)
    del table["v(vthl)"]
    with pytest.raises(MeasureError):
        iq.compute(table, IQ_PARAMS)
    with pytest.raises(MeasureError):
        iq.compute(iq_run(TOP, 711), {key: value for key, value in IQ_PARAMS.items() if key != "top_cycles"})


def test_unit_count_needs_sixteen_bits():
    time, vreg = ramp([(0, 0.9), (10, 0.9)])
    table = table_of(time, vreg, [0] * len(time))
    del table["v(xdut.on15)"]
    with pytest.raises(MeasureError):
        ripple.compute(table, {"vdd": VDD, "t_start": 0, "t_stop": 10 * NS})


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(vreg)\n 0 0.9\n 1e-9 nan\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(vreg)\n 0 0.9\n 1e-9\n")
    with pytest.raises(MeasureError):
        read_table(short)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 0.9\n 1e-9 0.9\n")
    with pytest.raises(MeasureError):
        read_table(headless)
    good = tmp_path / "good.txt"
    good.write_text(" time           v(vreg)\n 0.0e+00  9.0e-01\n 1.0e-09  9.1e-01\n")
    assert read_table(good)["v(vreg)"] == [0.9, 0.91]


def test_read_params_rejects_garbled(tmp_path):
    path = tmp_path / "step.params"
    path.write_text("t_step 1e-9\nvref\n")
    with pytest.raises(MeasureError):
        read_params(path)


@pytest.mark.parametrize("gate_name", ["v(xdut.xarray.xu0.gate)", "v(xdut.xarray.xu0_gate)"])
def test_polarity_counts_and_delay(gate_name):
    from measure import polarity

    time = [k * 0.01 * NS for k in range(6001)]
    # The clock falls at every 2 ns; the first unit gate falls 180 ps after the edge at 22 ns.
    clock = [VDD if (moment % (2 * NS)) >= 1 * NS else 0.0 for moment in time]
    gate = [VDD if moment < 22.18 * NS else 0.0 for moment in time]
    counts = [0 if moment < 22 * NS else min(10, int((moment - 22 * NS) / (2 * NS)) + 1) if moment < 40 * NS
              else max(0, 10 - int((moment - 40 * NS) / (2 * NS))) for moment in time]
    table = table_of(time, [0.9] * len(time), counts, **{"v(clk)": clock, gate_name: gate})
    figures = polarity.compute(table, {"vdd": VDD, "t_release": 20 * NS, "t_switch": 40.5 * NS})
    assert figures["count_up"] == 10
    assert figures["count_down"] == 10
    assert figures["gate_delay_ns"] == pytest.approx(0.18, abs=0.011)


def test_polarity_inverted_loop_counts_wrong_way():
    from measure import polarity

    time = [k * 0.01 * NS for k in range(6001)]
    clock = [VDD if (moment % (2 * NS)) >= 1 * NS else 0.0 for moment in time]
    gate = [VDD if moment < 42.2 * NS else 0.0 for moment in time]
    counts = [0 if moment < 42 * NS else min(16, int((moment - 42 * NS) / (2 * NS)) + 1) for moment in time]
    table = table_of(time, [0.9] * len(time), counts, **{"v(clk)": clock, "v(xdut.xarray.xu0.gate)": gate})
    figures = polarity.compute(table, {"vdd": VDD, "t_release": 20 * NS, "t_switch": 40.5 * NS})
    assert figures["count_up"] == 0
    assert figures["count_down"] < 0


def test_polarity_without_the_gate_fails():
    from measure import polarity

    time = [k * 0.01 * NS for k in range(6001)]
    clock = [VDD if (moment % (2 * NS)) >= 1 * NS else 0.0 for moment in time]
    table = table_of(time, [0.9] * len(time), [0] * len(time), **{"v(clk)": clock, "v(xdut.xarray.xu1_gate)": clock})
    with pytest.raises(MeasureError, match="first unit's gate"):
        polarity.compute(table, {"vdd": VDD, "t_release": 20 * NS, "t_switch": 40.5 * NS})
