"""Model against transistors: the error of one figure, and the worst of several."""

import numpy as np


def worst(values):
    """The largest of a set of figures; an empty set or a missing value fails."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite figures to pick the worst from")
    return float(values.max())


def recovery_error(model_ns, transistor_ns):
    """|model - transistors| / transistors in %.

    When the transistors' step never leaves the dead-zone (recovery 0), a ratio has no meaning: both
    inside counts as 0 %, and the model outside alone as 100 %, which fails the 15 % row.
    """
    if model_ns < 0 or transistor_ns < 0:
        raise ValueError("a recovery time is negative")
    if transistor_ns == 0:
        return 0.0 if model_ns == 0 else 100.0
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def relative_error(model, transistors):
    """|model - transistors| / transistors in %."""
    if transistors <= 0:
        raise ValueError(f"a transistor figure of {transistors:g} leaves no ratio")
    return abs(model - transistors) / transistors * 100
