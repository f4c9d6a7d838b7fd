"""Full start of the macro from 0 V at tt, too long for CI (make start80, make start100).

Takes the corner header and cells that a signoff sim run of the model bench left
behind, sets the input, runs benches/start_full.sp and writes a record.
"""

import argparse
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

FIGURES = ("t_fire_ms", "vcp_fire_v", "kick_v", "vcp_max_v", "vlast_max_v", "width_us")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--corner-run", type=Path, required=True,
                        help="a signoff sim run folder holding header.spice and cells.spice")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--hours", type=float, default=4)
    args = parser.parse_args()

    header = (args.corner_run / "header.spice").read_text()
    if not re.search(r"^\.param vdd=", header, re.MULTILINE):
        print("no .param vdd line in the corner header", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    own_header = args.out / "header.spice"
    own_header.write_text(re.sub(r"^\.param vdd=.*$", f".param vdd={args.vdd:g}", header,
                                 flags=re.MULTILINE))

    runner = model_bench.Runner(args.out, own_header, args.corner_run / "cells.spice")
    wall = time.time()
    try:
        output = runner.run("start_full", model_bench.bench_lines(runner, "start_full"),
                            timeout=int(args.hours * 3600))
    except model_bench.BenchError as failure:
        print(f"failed: {failure}", file=sys.stderr)
        return 1
    cpu = _children_cpu()
    lines = [f"vin = {args.vdd:g} V, tt, from 0 V, 120 pF store, detector on (schematic)"]
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if match:
            lines.append(f"{name} = {match.group(1)}")
    for row in output.splitlines():
        if row.startswith("full start: no strobe"):
            lines.append(row)
    lines.append(f"wall_s = {time.time() - wall:.0f}, ngspice_cpu_s = {cpu:.0f}")
    (args.out / "record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
