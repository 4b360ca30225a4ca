"""Deadlines that the d_cosim wrapper in circuits/register.spice gives up and down."""

import re

# The wrapper's input vector, rtl/register_cosim.sv: analog net and role of each bit
INPUTS = (("rst_n", "reset"), ("clk", "clock"), ("up", "gate"), ("down", "gate"), ("up", "next"), ("down", "next"))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


class CosimError(Exception):
    pass


def statements(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CosimError("a continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def seconds(word):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([fpnu]?)s?", word.strip().lower())
    if not match:
        raise CosimError(f"'{word}' is not a time")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(text):
    models, instances = {}, []
    for line in statements(text):
        model = re.match(r"\.model\s+(\S+)\s+(\w+)\s*\((.*)\)\s*$", line, re.I)
        if model:
            settings = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\"[^\"]*\"|\S+)", model.group(3)))
            models[model.group(1).lower()] = (model.group(2).lower(), {key.lower(): value for key, value in settings.items()})
            continue
        instance = re.match(r"(a\S*)\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)\s*$", line, re.I)
        if instance:
            instances.append((instance.group(1), instance.group(2).split(), instance.group(3).split(),
                              instance.group(4).lower()))
    return models, instances


def bridge_delays(text):
    """Rise and fall delay in seconds of the bridge behind each bit of the d_cosim input vector, by role."""
    models, instances = parse(text)
    logic = [item for item in instances if models.get(item[3], ("",))[0] == "d_cosim"]
    if len(logic) != 1:
        raise CosimError(f"expected one d_cosim instance, found {len(logic)}")
    inputs = logic[0][1]
    if len(inputs) != len(INPUTS):
        raise CosimError(f"d_cosim takes {len(inputs)} inputs, the wrapper {len(INPUTS)}")

    found = {}
    for digital, (net, role) in zip(inputs, INPUTS):
        feeding = [(name, analog[digital_nets.index(digital)], model) for name, analog, digital_nets, model in instances
                   if digital in digital_nets and models.get(model, ("",))[0] == "adc_bridge"]
        if len(feeding) != 1:
            raise CosimError(f"{digital} is driven by {len(feeding)} adc_bridge instances, not one")
        name, analog, model = feeding[0]
        if analog.lower() != net:
            raise CosimError(f"the {role} copy of {net} comes from {analog} through {name}")
        settings = models[model][1]
        missing = [key for key in ("rise_delay", "fall_delay") if key not in settings]
        if missing:
            raise CosimError(f"{model} leaves {' and '.join(missing)} at the 1 ns default")
        found.setdefault(role, []).append((seconds(settings["rise_delay"]), seconds(settings["fall_delay"])))
    return found


def deadlines(text, falling_edge_ns):
    """Latest change of up and down after the rising edge that d_cosim still takes, at the gate and the flip-flops.

    A change at the pin reaches d_cosim one bridge delay later and counts when it is there before the
    falling clk edge, which is itself one clock bridge delay late.
    """
    delays = bridge_delays(text)
    clock = delays["clock"][0][1]
    figures = {}
    for role, name in (("gate", "cosim_gate_deadline_ns"), ("next", "cosim_data_deadline_ns")):
        earliest = min(min(pair) for pair in delays[role])
        figures[name] = round(falling_edge_ns + (clock - earliest) * 1e9, 9)
    return figures


def deadline_margin(figures):
    """How much earlier than the routed register d_cosim stops taking decisions, at its tighter deadline."""
    return round(min(figures["gate_deadline_ns"] - figures["cosim_gate_deadline_ns"],
                     figures["data_deadline_ns"] - figures["cosim_data_deadline_ns"]), 9)
