"""Pump bench figures from the two held points that the deck printed."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (MeasureError, ladder_currents, open_circuit_voltage,
                     parse_figures, settled)

POINTS = ("lo", "hi")


def drift_names(text, point):
    names = sorted(set(re.findall(rf"^\s*(drift\d+_{point})\s*=", text, re.M)))
    if not names:
        raise MeasureError(f"no stage drifts printed for the {point} point")
    return names


def held_point(text, point):
    drifts = drift_names(text, point)
    base = [f"vhold_{point}", f"iout_{point}", "ladder_cap"]
    figures = parse_figures(text, base + drifts)
    caps = [figures["ladder_cap"]] * len(drifts)
    first, last = ladder_currents(figures[f"iout_{point}"], caps, [figures[n] for n in drifts])
    spread = abs(first - last) / max(abs(first), abs(last)) * 100
    return figures[f"vhold_{point}"], figures[f"iout_{point}"], spread, settled(first, last)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pump_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = pathlib.Path(folder) / "run.log"
    try:
        text = log.read_text()
        points = {point: held_point(text, point) for point in POINTS}
    except (OSError, MeasureError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        return 1

    for point, (vhold, iout, spread, ok) in points.items():
        print(f"settle_{point}_pct = {spread:.3g}")
        if not ok:
            print(f"pump_post: the {vhold} V point is still charging its ladder "
                  f"({spread:.3g} % between first and last stage); no figure from it",
                  file=sys.stderr)

    (v_lo, i_lo, _, ok_lo), (v_hi, i_hi, _, ok_hi) = points["lo"], points["hi"]
    if ok_lo:
        print(f"p_out_nw = {v_lo * i_lo * 1e9:.4g}")
    if ok_lo and ok_hi:
        try:
            print(f"vcp_open_v = {open_circuit_voltage(v_lo, i_lo, v_hi, i_hi):.4g}")
        except MeasureError as error:
            print(f"pump_post: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
