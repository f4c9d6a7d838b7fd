#!/usr/bin/env python3
"""Sizing tables for chugstart from plain ngspice sweeps of the SKY130 device models."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DIFFUSION = 0.29
MINIMUM_WIDTH = 0.42
SUPPLY = 0.1
STEP = 0.01
SWEEP_END = 0.65
DRAIN_LEVELS = (0.1, 0.2)
RUNS_AT_ONCE = 2
RUN_SECONDS = 300


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    half_period: float


CORNERS = (
    Corner("tt", "tt", 27, 80e-3),
    Corner("slow", "ss", 0, 4.0),
    Corner("fast", "ff", 70, 4e-3),
)

# passive corners as signoff pairs them with the process corners
MIM_SECTIONS = {"tt": "tt", "slow": "hh", "fast": "ll"}
MIM_SIZES = (10.0, 30.0)


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    length: float
    width: float = 1.0
    stack: int = 1


DEVICES = [Device(model, polarity, length) for model, polarity, lengths in (
    ("nfet_01v8_lvt", "n", (0.15, 0.35, 0.5, 1, 2)),
    ("pfet_01v8_lvt", "p", (0.35, 1, 2, 4, 8, 16, 20)),
    ("nfet_01v8", "n", (0.15, 0.5, 1, 2, 4, 8, 16)),
    ("pfet_01v8", "p", (0.15, 0.5, 1, 2)),
) for length in lengths]

# stop devices as drawn: single and four in series at the minimum size
STOP_DEVICES = [Device("nfet_01v8", "n", 0.15, MINIMUM_WIDTH, stack) for stack in (1, 4)]
STOP_GATES = (0.2, 0.3, 0.4, 0.5, 0.6)

# bias points (|vgs|, |vds|)
POINTS = ((0.1, 0.1), (0.2, 0.2))

# fan-out-4 inverters; the narrower device of each sits at the minimum width
INVERTER_LN = (0.15, 0.35)
INVERTER_LP = (8, 16, 20)
INVERTER_RATIOS = (0.5, 1.0, 1.5, 2.0, 3.0)
FANOUT = 4
BALANCE_LN = (0.15, 0.35, 0.5)


# parsing and arithmetic

def parse_wrdata(text, source="wrdata output"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{source}: empty")
    names = lines[0]
    if any(re.fullmatch(r"[-+.\deE]+", name) for name in names):
        raise TableError(f"{source}: the first line holds numbers, not vector names")
    if len(set(names)) != len(names):
        raise TableError(f"{source}: repeated column names {names} (complex vectors are not read)")
    if len(lines) < 2:
        raise TableError(f"{source}: no data rows")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise TableError(f"{source}: line {number} has {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{source}: line {number} is not numeric: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{source}: line {number} holds a value that is not finite")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, source="wrdata output"):
    try:
        return table[name]
    except KeyError:
        raise TableError(f"{source}: no column {name!r}; found {', '.join(table)}") from None


def index_of(grid, value, source="sweep"):
    """Index of a sweep point, which must lie on the grid."""
    grid = np.asarray(grid)
    position = int(np.argmin(np.abs(grid - value)))
    if abs(grid[position] - value) > 1e-9:
        raise TableError(f"{source}: no sweep point at {value:g}")
    return position


def drain_current(grid, current, vgs, polarity, source="sweep"):
    """Drain current at one gate voltage, as a positive number in the device's own sense.

    The sense source sits in the drain, so an nfet conducts a positive and a pfet a negative current.
    """
    sign = {"n": 1.0, "p": -1.0}[polarity]
    value = sign * float(current[index_of(grid, vgs, source)])
    if not value > 0:
        raise TableError(f"{source}: drain current at |Vgs| = {vgs:g} V is {sign * value:.3e} A, the wrong sign for a {polarity}fet")
    return value


def gm_over_id(grid, current, vgs, polarity, source="sweep"):
    """gm/ID in 1/V from the central difference of ln(ID) around vgs."""
    position = index_of(grid, vgs, source)
    if position == 0 or position == len(grid) - 1:
        raise TableError(f"{source}: {vgs:g} V is at the end of the sweep, so gm/ID has no central difference")
    below = drain_current(grid, current, grid[position - 1], polarity, source)
    above = drain_current(grid, current, grid[position + 1], polarity, source)
    return (math.log(above) - math.log(below)) / (grid[position + 1] - grid[position - 1])


def crossings(time, voltage, level, rising):
    """Times at which the waveform passes the level in one direction, linearly interpolated."""
    time, voltage = np.asarray(time), np.asarray(voltage)
    below = voltage < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    result = []
    for index in found:
        v0, v1 = voltage[index], voltage[index + 1]
        t0, t1 = time[index], time[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result


def first_after(times, start, what):
    later = [time for time in times if time > start]
    if not later:
        raise TableError(f"no {what} after {start:.4g} s")
    return later[0]


def inverter_delays(time, vin, vout, supply):
    """(tphl, tplh) of an inverting stage, from the first input edge of each direction."""
    middle = supply / 2
    rises, falls = crossings(time, vin, middle, True), crossings(time, vin, middle, False)
    if not rises or not falls:
        raise TableError("the input does not cross mid-supply both ways")
    output_fall = first_after(crossings(time, vout, middle, False), rises[0], "output fall")
    output_rise = first_after(crossings(time, vout, middle, True), falls[0], "output rise")
    return output_fall - rises[0], output_rise - falls[0]


def settled_levels(time, vout, supply, low_at, high_at):
    """Output low and high in percent of the supply, read at two times where the output has settled."""
    for moment in (low_at, high_at):
        if not time[0] <= moment <= time[-1]:
            raise TableError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    low, high = (float(np.interp(moment, time, vout)) for moment in (low_at, high_at))
    return 100 * low / supply, 100 * high / supply


def capacitance(frequency, imaginary_current):
    """Capacitance in F from the imaginary part of the current into a 1 V AC source.

    ngspice counts a source's current from its positive node through the source, so a capacitor
    on the positive node gives -j w C.
    """
    if not frequency > 0:
        raise TableError(f"AC frequency {frequency!r} is not positive")
    if not imaginary_current < 0:
        raise TableError(f"imaginary source current {imaginary_current:.3e} A is not negative, as a capacitor's is")
    return -imaginary_current / (2 * math.pi * frequency)


def balance_ratio(n_on, p_on):
    """pfet over nfet width that gives equal on-currents, from currents per um."""
    if not (n_on > 0 and p_on > 0):
        raise TableError(f"on-currents {n_on!r} and {p_on!r} must both be positive")
    return n_on / p_on


def geometric_centre(low, high):
    if not (low > 0 and high > 0):
        raise TableError(f"ratios {low!r} and {high!r} must both be positive")
    return math.sqrt(low * high)


def check_table(rows, name):
    """Every cell present and every number finite and non-zero."""
    if not rows:
        raise TableError(f"{name}: no rows")
    for row in rows:
        for key, value in row.items():
            if value is None or value == "":
                raise TableError(f"{name}: {key} is blank in {row}")
            if isinstance(value, float) and (not math.isfinite(value) or value == 0):
                raise TableError(f"{name}: {key} = {value} in {row}")


# decks

def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    return path


def mosfet(name, drain, gate, source, body, model, width, length):
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def inverter_list():
    """(wn, ln, wp, lp, ratio) with ratio = wp / wn."""
    sizes = []
    for ln in INVERTER_LN:
        for lp in INVERTER_LP:
            for ratio in INVERTER_RATIOS:
                wn, wp = (MINIMUM_WIDTH, MINIMUM_WIDTH * ratio) if ratio >= 1 else (MINIMUM_WIDTH / ratio, MINIMUM_WIDTH)
                sizes.append((round(wn, 3), ln, round(wp, 3), lp, ratio))
    return sizes


def swept_devices():
    return DEVICES + STOP_DEVICES


def header(corner, library, section=None):
    return [f"* sizing sweeps at {corner.name}", f".lib {library} {section or corner.section}", f".temp {corner.temp:g}",
            "* gmin sits across every junction, and at 1e-12 S it is as large as a slow off current",
            ".option gmin=1e-15", ""]


CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]


def device_deck(corner, library):
    """dc sweeps of every device at two drain voltages, pfets mirrored below ground"""
    lines = header(corner, library) + ["vg g 0 0", "vd d 0 0.1", "eg gp 0 g 0 -1", "ed dp 0 d 0 -1"]
    for index, device in enumerate(swept_devices()):
        gate, drain = ("g", "d") if device.polarity == "n" else ("gp", "dp")
        lines.append(f"vm{index} {drain} m{index}_0 0")
        for part in range(device.stack):
            below = f"m{index}_{part + 1}" if part < device.stack - 1 else "0"
            lines.append(mosfet(f"m{index}_{part}", f"m{index}_{part}", gate, below, "0", device.model, device.width, device.length))
    currents = " ".join(f"i(vm{index})" for index in range(len(swept_devices())))
    lines += CONTROL
    for drain in DRAIN_LEVELS:
        lines += [f"alter vd dc={drain}", f"dc vg 0 {SWEEP_END} {STEP}", f"wrdata dc_{drain:g}.txt {currents}"]
    return "\n".join(lines + [".endc", ".end", ""])


def inverter_deck(corner, library):
    """fan-out-4 lvt inverters at 100 mV, each driven by a copy of itself"""
    lines = header(corner, library) + [f"vs vs 0 {SUPPLY}",
             f"vp src 0 pulse(0 {SUPPLY} {corner.half_period / 2:g} {corner.half_period / 200:g} "
             f"{corner.half_period / 200:g} {corner.half_period:g} {2 * corner.half_period:g})"]
    for index, (wn, ln, wp, lp, _ratio) in enumerate(inverter_list()):
        stages = [("src", f"a{index}"), (f"a{index}", f"y{index}")] + [(f"y{index}", f"z{index}_{k}") for k in range(FANOUT)]
        for stage, (node_in, node_out) in enumerate(stages):
            lines.append(mosfet(f"n{index}_{stage}", node_out, node_in, "0", "0", "nfet_01v8_lvt", wn, ln))
            lines.append(mosfet(f"p{index}_{stage}", node_out, node_in, "vs", "vs", "pfet_01v8_lvt", wp, lp))
    nodes = " ".join(f"v(a{index}) v(y{index})" for index in range(len(inverter_list())))
    lines += CONTROL + [f"tran {corner.half_period / 500:g} {2.5 * corner.half_period:g}", f"wrdata tran.txt {nodes}"]
    return "\n".join(lines + [".endc", ".end", ""])


def mim_deck(corner, library):
    lines = header(corner, library, MIM_SECTIONS[corner.name])
    for index, size in enumerate(MIM_SIZES):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={size:g} l={size:g}"]
    names = " ".join(f"ci{index}" for index in range(len(MIM_SIZES)))
    lines += CONTROL + ["ac lin 1 1e6 1e6"]
    lines += [f"let ci{index} = imag(i(vc{index}))" for index in range(len(MIM_SIZES))]
    lines += [f"wrdata mim.txt {names}", ".endc", ".end", ""]
    return "\n".join(lines)


# runs

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                        r"could not find a valid modelname|undefined parameter|unknown subckt", re.I | re.M)


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice ran over {RUN_SECONDS} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise TableError(f"ngspice exited with {done.returncode} on {path}; see {folder / 'ngspice.log'}")
    if found := ERROR_LINE.search(log):
        line = log[found.start():].split("\n")[0].strip()
        raise TableError(f"ngspice reported '{line}' on {path}; see {folder / 'ngspice.log'}")
    return folder


def read(folder, name):
    path = folder / name
    if not path.is_file():
        raise TableError(f"{path} was not written")
    return parse_wrdata(path.read_text(), str(path))


def device_rows(corner, folder):
    sweeps = {drain: read(folder, f"dc_{drain:g}.txt") for drain in DRAIN_LEVELS}
    current_rows, ratio_rows, stop_rows = [], [], []
    for index, device in enumerate(swept_devices()):
        def sweep(vds):
            where = f"{folder}: {device.model} l={device.length:g} stack={device.stack} at vds={vds:g}"
            table = sweeps[vds]
            return column(table, "v-sweep", where), column(table, f"i(vm{index})", where), where

        if device.stack > 1 or device.width != 1.0:
            for vds in DRAIN_LEVELS:
                grid, current, where = sweep(vds)
                for vgs in STOP_GATES:
                    stop_rows.append({"corner": corner.name, "device": device.model, "w_um": device.width,
                                      "l_um": device.length, "stack": device.stack, "vgs_v": vgs, "vds_v": vds,
                                      "id_a": drain_current(grid, current, vgs, device.polarity, where)})
            continue

        for vgs, vds in POINTS:
            grid, current, where = sweep(vds)
            current_rows.append({
                "corner": corner.name, "device": device.model, "l_um": device.length, "vgs_v": vgs, "vds_v": vds,
                "id_a_per_um": drain_current(grid, current, vgs, device.polarity, where) / device.width,
                "gm_id_per_v": gm_over_id(grid, current, vgs, device.polarity, where),
            })
        grid, current, where = sweep(SUPPLY)
        on, off = (drain_current(grid, current, vgs, device.polarity, where) for vgs in (SUPPLY, 0.0))
        ratio_rows.append({"corner": corner.name, "device": device.model, "l_um": device.length,
                           "ion_a_per_um": on / device.width, "ioff_a_per_um": off / device.width, "on_off": on / off})
    return current_rows, ratio_rows, stop_rows


def inverter_rows(corner, folder):
    """Levels of every fan-out-4 stage, and delays of those whose output passes mid-supply both ways."""
    table = read(folder, "tran.txt")
    time = column(table, "time", str(folder))
    levels, delays = [], []
    for index, (wn, ln, wp, lp, ratio) in enumerate(inverter_list()):
        where = f"{folder}: inverter wn={wn:g} ln={ln:g} wp={wp:g} lp={lp:g}"
        vin, vout = column(table, f"v(a{index})", where), column(table, f"v(y{index})", where)
        # the source rises at half_period / 2 and falls at 1.5 half_period; y is in phase with it
        low, high = settled_levels(time, vout, SUPPLY, corner.half_period / 2, 1.5 * corner.half_period)
        size = {"corner": corner.name, "wn_um": wn, "ln_um": ln, "wp_um": wp, "lp_um": lp, "pn_ratio": ratio}
        try:
            tphl, tplh = inverter_delays(time, vin, vout, SUPPLY)
        except TableError:
            levels.append(size | {"low_pct": low, "high_pct": high, "switches": "no"})
            continue
        if max(tphl, tplh) > corner.half_period / 4:
            raise TableError(f"{where}: delay {max(tphl, tplh):.3g} s is too long for the half period {corner.half_period:g} s")
        levels.append(size | {"low_pct": low, "high_pct": high, "switches": "yes"})
        delays.append(size | {"tphl_s": tphl, "tplh_s": tplh, "tp_s": (tphl + tplh) / 2, "rise_over_fall": tplh / tphl})
    return levels, delays


def balance_rows(ratio_rows):
    """Width ratio for equal lvt on-currents at 100 mV per corner, and the centre of the slow and fast drift."""
    on = {(row["corner"], row["device"], row["l_um"]): row["ion_a_per_um"] for row in ratio_rows}
    rows = []
    for ln in BALANCE_LN:
        for lp in [device.length for device in DEVICES if device.model == "pfet_01v8_lvt"]:
            ratios = {}
            for corner in CORNERS:
                try:
                    ratios[corner.name] = balance_ratio(on[(corner.name, "nfet_01v8_lvt", ln)], on[(corner.name, "pfet_01v8_lvt", lp)])
                except KeyError as missing:
                    raise TableError(f"no on-current for {missing}") from None
            rows.append({"ln_um": ln, "lp_um": lp, **{f"{name}_ratio": value for name, value in ratios.items()},
                         "centre_ratio": geometric_centre(ratios["slow"], ratios["fast"]), "drift": ratios["slow"] / ratios["fast"]})
    return rows


def mim_rows(corner, folder):
    table = read(folder, "mim.txt")
    frequency = column(table, "frequency", str(folder))[0]
    rows = []
    for index, size in enumerate(MIM_SIZES):
        value = capacitance(frequency, column(table, f"ci{index}", str(folder))[0])
        rows.append({"corner": corner.name, "section": MIM_SECTIONS[corner.name], "w_um": size, "l_um": size,
                     "c_f": value, "density_ff_per_um2": value * 1e15 / (size * size)})
    return rows


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def build(output):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    library = library_path()
    for stale in output.glob("*.csv"):
        stale.unlink()
    work = output / "runs"
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        for corner in CORNERS:
            for kind, deck in (("inverters", inverter_deck), ("devices", device_deck), ("mim", mim_deck)):
                jobs[(kind, corner.name)] = pool.submit(run_ngspice, deck(corner, library), work / f"{kind}_{corner.name}")
        folders = {key: job.result() for key, job in jobs.items()}

    names = ("ids", "on_off", "stop", "inverter_levels", "inverter_delay", "mim")
    tables = {name: [] for name in names}
    for corner in CORNERS:
        currents, ratios, stops = device_rows(corner, folders[("devices", corner.name)])
        tables["ids"] += currents
        tables["on_off"] += ratios
        tables["stop"] += stops
        levels, delays = inverter_rows(corner, folders[("inverters", corner.name)])
        tables["inverter_levels"] += levels
        tables["inverter_delay"] += delays
        tables["mim"] += mim_rows(corner, folders[("mim", corner.name)])
    tables["balance"] = balance_rows(tables["on_off"])
    for name, rows in tables.items():
        check_table(rows, name)
    for name, rows in tables.items():
        write_csv(output / f"{name}.csv", rows)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the SKY130 devices that chugstart is sized from.")
    parser.add_argument("output", nargs="?", default="build/tables", type=Path, help="folder for the CSV tables")
    arguments = parser.parse_args(argv)
    try:
        arguments.output.mkdir(parents=True, exist_ok=True)
        tables = build(arguments.output)
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for name, rows in tables.items():
        print(f"{arguments.output / (name + '.csv')}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
