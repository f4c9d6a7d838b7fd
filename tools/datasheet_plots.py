"""Datasheet plots from sign-off runs: ring frequency, pump load points, trip spread."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class PlotError(RuntimeError):
    pass


def figure(text, name):
    """Value of a figure that ngspice printed as 'name = value', with or without a plot prefix."""
    match = re.search(rf"^(?:\w+\.)?{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise PlotError(f"no value for {name}")
    return float(match.group(1))


def run_folders(folder):
    """Run folders named CORNER_vdd_V, as corner and input voltage."""
    runs = []
    for path in sorted(Path(folder).iterdir()):
        match = re.fullmatch(r"(tt|slow|fast)_vdd_([0-9.]+)", path.name)
        if match and (path / "run.log").is_file():
            runs.append((match.group(1), float(match.group(2)), path / "run.log"))
    if not runs:
        raise PlotError(f"no run folders in {folder}")
    return runs


def ring_curves(*folders):
    curves = {}
    runs = [run for folder in folders for run in run_folders(folder)]
    for corner, vdd, log in runs:
        try:
            frequency = figure(log.read_text(), "f_khz")
        except PlotError:
            print(f"no ring frequency at {corner}, {vdd * 1e3:g} mV ({log})")
            continue
        curves.setdefault(corner, []).append((vdd, frequency))
    if not curves:
        raise PlotError("no ring frequency in any osc run")
    return {corner: sorted(points) for corner, points in curves.items()}


def pump_points(folder):
    points = {}
    for corner, vdd, log in run_folders(folder):
        text = log.read_text()
        points[corner] = [(figure(text, "vhold_lo"), figure(text, "iout_lo")),
                          (figure(text, "vhold_hi"), figure(text, "iout_hi"))]
    return points


def trip_samples(folder):
    """Trip point of each mismatch sample, from detector run folders named CORNER_sample_N."""
    samples = {}
    for path in sorted(Path(folder).iterdir()):
        match = re.fullmatch(r"(tt|slow|fast)_sample_\d+", path.name)
        if match:
            log = path / "run.log"
            if not log.is_file():
                raise PlotError(f"no run.log in {path}")
            samples.setdefault(match.group(1), []).append(figure(log.read_text(), "trip_v"))
    if not samples:
        raise PlotError(f"no mismatch samples in {folder}")
    return samples


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def plot_ring(curves, path):
    fig, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        if corner in curves:
            supply, frequency = zip(*curves[corner])
            axis.semilogy([v * 1e3 for v in supply], [f * 1e3 for f in frequency], "o-",
                          color=COLOURS[corner], label=corner)
    axis.set_xlabel("ring supply (mV)")
    axis.set_ylabel("frequency (Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, path)


def plot_pump(points, path):
    fig, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        if corner in points:
            voltage, current = zip(*points[corner])
            axis.plot(voltage, [i * 1e9 for i in current], "o-", color=COLOURS[corner], label=corner)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("V_CP held (V)")
    axis.set_ylabel("current into V_CP (nA)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(fig, path)


def plot_trip(samples, path):
    fig, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        if corner in samples:
            axis.hist(samples[corner], bins=12, color=COLOURS[corner], alpha=0.7,
                      label=f"{corner} ({len(samples[corner])})")
    for limit in (0.6, 0.9):
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlim(0.55, 0.95)
    axis.set_xlabel("trip point (V)")
    axis.set_ylabel("samples")
    axis.legend()
    save(fig, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc", type=Path, nargs="+", required=True, help="folders of osc runs")
    parser.add_argument("--pump", type=Path, required=True, help="pump run folders")
    parser.add_argument("--detector", type=Path, required=True, help="detector run folders")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        plot_ring(ring_curves(*args.osc), args.out / "ring_frequency.png")
        plot_pump(pump_points(args.pump), args.out / "pump_load.png")
        plot_trip(trip_samples(args.detector), args.out / "trip_mismatch.png")
    except (PlotError, OSError) as failure:
        print(f"failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
