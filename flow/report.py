"""Readers of the stock flow's reports on the routed register."""

import re

CORNERS = ("slow", "fast")
GATING_GROUP = "gated clock"


class ReportError(Exception):
    pass


def sections(text):
    """Split flow/final_report.tcl's report at its '== title' lines."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(parts, title):
    if title not in parts:
        raise ReportError(f"no section '{title}' in the register report")
    return parts[title]


def group_slacks(text):
    """Worst slack of each path group from report_checks -format slack_only."""
    lines = text.splitlines()
    header = [row for row, line in enumerate(lines) if re.match(r"\s*Group\s+Slack\s*$", line)]
    if len(header) != 1:
        raise ReportError("expected one 'Group Slack' table")
    slacks = {}
    for line in lines[header[0] + 1:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        match = re.match(r"\s*(\S.*?)\s+(-?\d+(?:\.\d+)?)\s*$", line)
        if not match:
            raise ReportError(f"unreadable slack line: {line!r}")
        group = match.group(1)
        slacks[group] = min(float(match.group(2)), slacks.get(group, float("inf")))
    if not slacks:
        raise ReportError("empty slack table")
    return slacks


def corner_slacks(parts, corners=CORNERS):
    """Setup and hold slack of every group at each corner."""
    return {corner: {"setup": group_slacks(section(parts, f"setup {corner}")),
                     "hold": group_slacks(section(parts, f"hold {corner}"))}
            for corner in corners}


def worst_slack(slacks, check, group=None):
    """Least slack over corners, of one group or of all."""
    values = []
    for corner, checks in slacks.items():
        groups = checks[check]
        if group is None:
            values.extend(groups.values())
        elif group in groups:
            values.append(groups[group])
        else:
            raise ReportError(f"no {check} check of group '{group}' at {corner}")
    if not values:
        raise ReportError(f"no {check} slack")
    return min(values)


def clock_to_output(text):
    """Launching clock edge to data arrival on the latest output path of report_checks -format full."""
    launch = re.search(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \((rise|fall) edge\)", text, re.M)
    arrival = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", text, re.M)
    endpoint = re.search(r"^Endpoint: (\S+) \(output port", text, re.M)
    if not (launch and arrival and endpoint):
        raise ReportError("no output path with a launching clock edge and an arrival time")
    clock, edge = launch.group(3), launch.group(4)
    # An inverted clock (clk') rising is the falling edge of clk at its port.
    if not ((clock.endswith("'") and edge == "rise") or (not clock.endswith("'") and edge == "fall")):
        raise ReportError(f"output launched by the {edge} edge of {clock}, not the falling edge")
    delay = float(arrival.group(1)) - float(launch.group(2))
    if delay <= 0:
        raise ReportError(f"clock to output of {delay} ns")
    return delay


def decision_path(text):
    """Input delay, slack and capturing edge of the latest decision path to a flip-flop (-format full)."""
    start = re.search(r"^Startpoint: (up|down) \(input port", text, re.M)
    end = re.search(r"^Endpoint: \S+ \(\S+ edge-triggered flip-flop clocked by (\S+)\)", text, re.M)
    delay = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+[\^v]?\s*input external delay", text, re.M)
    clocks = re.findall(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock \S+ \((?:rise|fall) edge\)", text, re.M)
    slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
    if not (start and end and delay and slack) or len(clocks) != 2:
        raise ReportError("no path from up or down to a flip-flop with its input delay, edges and slack")
    return {"input_delay": float(delay.group(1)), "slack": float(slack.group(1)), "capture": float(clocks[1])}


def deadlines(parts, gating_slack, corners=CORNERS):
    """Latest decision after the rising edge that the clock gate and the flip-flops still take."""
    paths = [decision_path(section(parts, f"decision to flip-flops {corner}")) for corner in corners]
    delays = {path["input_delay"] for path in paths}
    if len(delays) != 1:
        raise ReportError(f"the corners give different input delays: {sorted(delays)}")
    input_delay = delays.pop()
    return {
        "input_delay_ns": input_delay,
        "gate_deadline_ns": input_delay + gating_slack,
        "data_deadline_ns": input_delay + min(path["slack"] for path in paths),
        "falling_edge_ns": min(path["capture"] for path in paths),
    }


def violators(text):
    """Rows that report_check_types -violators lists."""
    return sum(1 for line in text.splitlines() if line.rstrip().endswith("(VIOLATED)"))


def counted(text, label):
    match = re.search(rf"^{re.escape(label)} (\d+)\s*$", text, re.M)
    if not match:
        raise ReportError(f"no count of {label}")
    return int(match.group(1))


def route_violations(text):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.strip().lower().startswith("violation type"))
    if lines and not count:
        raise ReportError("the routing DRC report has text but no violation entries")
    return count


def figures(register_report, drc_report):
    """Figures of one routed run from the texts of both reports."""
    parts = sections(register_report)
    slacks = corner_slacks(parts)
    electrical = sum(violators(section(parts, f"electrical {corner}")) for corner in CORNERS)
    wiring = section(parts, "wiring")
    antennas = counted(wiring, "antenna net violations")
    unrouted = counted(wiring, "unrouted nets")
    drc = route_violations(drc_report)
    gating = worst_slack(slacks, "setup", GATING_GROUP)
    return {
        **deadlines(parts, gating),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "gating_setup_slack_ns": gating,
        "gating_hold_slack_ns": worst_slack(slacks, "hold", GATING_GROUP),
        "clock_to_output_ns": clock_to_output(section(parts, "output slow")),
        "violations": drc + antennas + unrouted + electrical,
        "route_drc": drc,
        "antenna_nets": antennas,
        "unrouted_nets": unrouted,
        "electrical": electrical,
    }


def read_figures(reports):
    """Figures of the run whose reports folder is given. A missing file raises OSError."""
    return figures((reports / "6_register.rpt").read_text(), (reports / "5_route_drc.rpt").read_text())
