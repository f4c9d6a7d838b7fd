"""Figures that ngspice's .meas cannot give: load-line crossing and settling of the pump ladder."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def parse_figures(text, names):
    """Return {name: float} for each wanted name printed as 'name = number'.

    The last printing of a name wins, because ngspice echoes a measure again
    when a later analysis repeats it.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        token = match.group(2).rstrip(",")
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{match.group(1)}: cannot read '{token}' as a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match.group(1)}: value is {token}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


def open_circuit_voltage(v_low, i_low, v_high, i_high):
    """Zero-current point of the straight load line through two held points.

    Currents are positive into the store.
    """
    if not v_high > v_low:
        raise MeasureError(f"held points out of order: {v_low} V and {v_high} V")
    if i_low <= i_high:
        raise MeasureError(
            f"load line does not fall: {i_low:.4g} A at {v_low} V, {i_high:.4g} A at {v_high} V")
    slope = (i_low - i_high) / (v_high - v_low)
    return v_low + i_low / slope


def ladder_currents(i_out, stage_caps, drift_rates):
    """Cycle-mean current through the first and the last pump stage.

    The last stage carries the output current. Every stage node that is
    still charging (drift rate in V/s, times its capacitance) adds to the
    current through all the stages before it, so the first stage carries
    i_out plus the sum of C dV/dt over the ladder.
    """
    if len(stage_caps) != len(drift_rates):
        raise MeasureError(f"{len(stage_caps)} capacitances but {len(drift_rates)} drift rates")
    if not stage_caps:
        raise MeasureError("no stage nodes")
    stored = sum(c * rate for c, rate in zip(stage_caps, drift_rates))
    return i_out + stored, i_out


def settled(i_first, i_last, tolerance=0.05):
    """True when first and last stage currents agree within the tolerance."""
    scale = max(abs(i_first), abs(i_last))
    if scale == 0:
        raise MeasureError("both stage currents are zero")
    return abs(i_first - i_last) <= tolerance * scale
