"""Plot V_CP, the strobe and the switch drain from the startup bench's wrdata file."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_wrdata(path, columns):
    """wrdata writes a time column before each vector: t v1 t v2 ..."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    time = [row[0] for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(columns)]


def main(source, target):
    time, (vcp, strobe, drain) = read_wrdata(source, 3)
    ms = [t * 1e3 for t in time]
    fire = next(t for t, s in zip(ms, strobe) if s > 0.3)

    figure, (whole, edge) = plt.subplots(2, 1, figsize=(7, 5.5))
    whole.plot(ms, vcp, label="V_CP")
    whole.plot(ms, strobe, label="strobe")
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("V")
    whole.legend(loc="upper left")
    whole.grid(alpha=0.3)

    window = [(t - fire) * 1e3 for t in ms]
    keep = [k for k, t in enumerate(window) if -5 <= t <= 40]
    edge.plot([window[k] for k in keep], [strobe[k] for k in keep], label="strobe")
    edge.plot([window[k] for k in keep], [drain[k] for k in keep], label="switch drain")
    edge.set_xlabel("time from strobe (us)")
    edge.set_ylabel("V")
    edge.legend(loc="upper right")
    edge.grid(alpha=0.3)

    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_startup.py STARTUP_TXT PNG")
    main(sys.argv[1], sys.argv[2])
