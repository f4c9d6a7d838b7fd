"""Block runs, the averaged model's fit, and the model and rise benches.

Run from the project root by signoff as a command bench, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAGES = {"cc": 6, "lin": 12}
# the stage of each section whose branch voltages give the storage split
SAMPLED = {"cc": 3, "lin": 12}
BOLTZMANN_OVER_Q = 8.617333e-5

# ngspice runs, each single-threaded and bounded in time points rather than seconds
MAX_POINTS = 20000
TIMEOUT_S = 540


class BenchError(RuntimeError):
    pass


class Runner:
    def __init__(self, workdir, header, netlist):
        self.workdir = Path(workdir).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    def preamble(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}",
                f".include {ROOT / 'cells' / 'chugstart.spice'}"]

    def run(self, name, lines, timeout=TIMEOUT_S):
        deck = self.workdir / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n.end\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {timeout} s")
        (self.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}")
        for text in (result.stdout, result.stderr):
            for row in text.splitlines():
                if re.match(r"\s*error", row, re.IGNORECASE):
                    raise BenchError(f"{name}: {row.strip()}")
        return result.stdout

    def table(self, name, columns):
        path = self.workdir / f"{name}.txt"
        if not path.is_file():
            raise BenchError(f"{name}: no data written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * columns:
            raise BenchError(f"{name}: expected {columns} vectors, found {data.shape[1] // 2}")
        return data[:, 0], data[:, 1::2]


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise BenchError(f"no value for {name}")
    return float(match.group(1))


# pump stages

def stage_run(runner, vdd, step, tag):
    """Every stage of both sections held at a fixed step, clocked by the macro's own clock."""
    lines = runner.preamble(f"stages held at {step:g} V a stage")
    lines += [f"vsupply supply 0 pwl 0 0 1u {vdd}",
              "xclock supply 0 0 0 clk phi1 phi1b phi2 phi2b chugstart_clock"]
    for section in STAGES:
        lines += [f"x{section}drive1 supply 0 phi1b {section}plate1 cp_{section}_driver",
                  f"x{section}drive2 supply 0 phi1 {section}plate2 cp_{section}_driver"]
    probes = ["v(clk)", "i(vsupply)"]
    number = 0
    for section, count in STAGES.items():
        for _ in range(count):
            number += 1
            low = vdd + (number - 1) * step
            lines += [f"vin{number} in{number} 0 pwl 0 0 1u {low}",
                      f"vout{number} out{number} 0 pwl 0 0 1u {low + step}",
                      f"xstage{number} in{number} out{number} {section}plate1 {section}plate2 cp_{section}_stage"]
            probes.append(f"i(vout{number})")
    branches = [f"v(xstage{number}.{side})" for number in SAMPLED.values() for side in "xy"]
    probes += branches

    def simulate(stop, step, name):
        body = lines + [f".tran {step:g} {stop:g} 0 {step:g}",
                        ".control", f"save {' '.join(probes)}", "run",
                        f"wrdata {name}.txt {' '.join(probes)}", ".endc"]
        runner.run(name, body)
        time, data = runner.table(name, len(probes))
        return time, data, model_fit.rising_edges(time, data[:, 0], vdd / 2)

    # a coarse run finds the period, growing eightfold a try while the ring is slow
    stop = 2e-3
    for attempt in range(5):
        time, data, edges = simulate(stop, stop / 4000, f"period_{tag}")
        if len(edges) >= 4:
            break
        stop *= 8
    else:
        raise BenchError(f"the ring gave {len(edges)} rising edges in {stop / 8:g} s at {vdd:g} V")

    # the measured run takes 60 steps a period, up to 24 cycles after the first edge
    period = (edges[-1] - edges[-3]) / 2
    stop = edges[0] + 24 * period
    step = period / 60
    if stop / step > MAX_POINTS:
        raise BenchError(f"{stop / step:.0f} time points needed at {vdd:g} V")
    time, data, edges = simulate(stop, step, f"stages_{tag}")
    if len(edges) < 17:
        raise BenchError(f"the measured run holds only {len(edges)} rising edges")

    # the last eight cycles, with the four before them as a settling check
    start, end = edges[-9], edges[-1]
    frequency = 8 / (end - start)
    outputs = range(2, len(probes) - len(branches))
    currents = np.array([model_fit.window_average(time, data[:, column], start, end)
                         for column in outputs])
    earlier = np.array([model_fit.window_average(time, data[:, column], edges[-13], edges[-9])
                        for column in outputs])
    supply = -model_fit.window_average(time, data[:, 1], start, end)
    means = [model_fit.window_average(time, data[:, column], start, end)
             for column in range(len(probes) - len(branches), len(probes))]
    branch_means = {section: (means[2 * index] + means[2 * index + 1]) / 2
                    for index, section in enumerate(SAMPLED)}
    return {"frequency": frequency, "currents": currents, "earlier": earlier,
            "supply_current": supply, "branch_means": branch_means}


def subckt_lines(netlist, name):
    text = Path(netlist).read_text().splitlines()
    inside = False
    body = []
    for row in text:
        words = row.split()
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return body
        if inside:
            body.append(row)
    raise BenchError(f"subcircuit {name} not in the netlist")


def branch_capacitance(runner, section):
    """Mean measured capacitance of a section's two branch capacitors."""
    caps = [row.split() for row in subckt_lines(runner.netlist, f"cp_{section}_stage")
            if "cap_mim_m3_1" in row]
    if len(caps) != 2:
        raise BenchError(f"cp_{section}_stage: expected two branch capacitors, found {len(caps)}")
    values = []
    for index, device in enumerate(caps):
        name = f"branch_{section}{index + 1}"
        output = runner.run(name, runner.preamble(f"{section} branch capacitor") + [
            "vramp top 0 pwl 0 0 1m 1",
            f"xcap top 0 {device[3]} {' '.join(device[4:])}",
            ".tran 10u 1m", ".control", "run",
            "meas tran charge integ i(vramp) from=0.2m to=0.8m",
            "let capacitance = -charge / 0.6",
            "print capacitance", ".endc"])
        value = measured(output, "capacitance")
        if not 0 < value < 1e-9:
            raise BenchError(f"{name}: capacitance {value:g} F")
        values.append(value)
    return sum(values) / len(values)


# output diode

def diode_run(runner, temp):
    rows = [row.split() for row in subckt_lines(runner.netlist, "cp_lin")
            if row.split()[:1] == ["xdiode"]]
    if len(rows) != 1:
        raise BenchError("cp_lin: expected one output diode xdiode")
    device = rows[0]
    model, params = device[5], " ".join(device[6:])
    name = "diode"
    runner.run(name, runner.preamble("output diode") + [
        "vstore store 0 0.6",
        "vdrop anode store 0",
        f"xdiode anode anode store store {model} {params}",
        ".dc vdrop 0.02 0.3 0.01", ".control", "run",
        f"wrdata {name}.txt -i(vdrop)", ".endc"])
    sweep, current = runner.table(name, 1)
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    low = sweep <= 0.2
    return model_fit.diode(sweep[low], current[low, 0], thermal)


# detector

def detector_runs(runner):
    """Supply current of the un-fired detector against V_CP, and its trip on a 0.1 V/ms ramp."""
    levels = [round(0.2 + 0.05 * index, 2) for index in range(9)]
    corners = ["0 0.05"]
    for index, level in enumerate(levels):
        corners += [f"{2 * index + 1}m {level}", f"{2 * index + 2}m {level}"]
    name = "detector_draw"
    output = runner.run(name, runner.preamble("detector draw") + [
        f"vstore vcp 0 pwl({' '.join(corners)})",
        "xdet vcp 0 0 0 stop strobe det_strobe",
        "xgate strobe 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        ".option vntol=10u rshunt=1e15",
        f".tran 2u {2 * len(levels)}m", ".control", "run",
        *[f"meas tran draw{index} avg i(vstore) from={2 * index + 1.5}m to={2 * index + 2}m"
          for index in range(len(levels))],
        f"meas tran stop_max max v(stop) from=0 to={2 * len(levels)}m",
        ".endc"])
    if measured(output, "stop_max") > levels[-1] / 2:
        raise BenchError("detector draw: stop rose below 0.6 V")
    draws = [-measured(output, f"draw{index}") for index in range(len(levels))]
    current, scale = model_fit.exponential(levels, draws)

    name = "detector_trip"
    output = runner.run(name, runner.preamble("detector trip") + [
        "vcharge charge 0 pwl(0 0.05 9.5m 1.0)",
        "rcharge charge vcp 1meg",
        "xstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=245 l=245",
        "xdet vcp 0 0 0 stop strobe det_strobe",
        "xgate strobe 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        "ehalf half 0 vcp 0 0.5",
        ".option vntol=10u rshunt=1e15",
        ".tran 2u 9.5m", ".control", "run",
        "meas tran t_up when v(strobe)=v(half) rise=1 td=1m",
        "meas tran trip find v(vcp) at=t_up",
        "print trip", ".endc"])
    return {"detector_current": current, "detector_scale": scale,
            "trip_v": measured(output, "trip")}


# fit

def fit(runner, vdd, temp):
    steps = [0.0, 0.3 * vdd, 0.6 * vdd]
    runs = [stage_run(runner, vdd, step, f"step{index}") for index, step in enumerate(steps)]
    frequency = model_fit.spread([run["frequency"] for run in runs], 0.02)
    params = {"ring_hz": frequency, "ring_supply": vdd}

    first = 0
    for section, count in STAGES.items():
        largest = max(np.max(np.abs(run["currents"][first:first + count])) for run in runs)
        currents = [model_fit.spread(run["currents"][first:first + count], 0.05, largest)
                    for run in runs]
        stage = model_fit.stage(steps, currents, frequency)
        prefix = "first" if section == "cc" else "last"
        params[f"{prefix}_transfer"] = stage["transfer_f"]
        params[f"{prefix}_step"] = stage["step_v"] / vdd
        params[f"{prefix}_branch"] = branch_capacitance(runner, section)

        # the last eight cycles against the four before them
        for run in runs:
            settled = run["currents"][first:first + count]
            drift = np.max(np.abs(settled - run["earlier"][first:first + count]))
            if drift > 0.05 * largest:
                raise BenchError(f"{section} stage currents still settling ({drift:g} A)")
        params[f"{prefix}_share"] = model_fit.input_share(
            steps, [run["branch_means"][section] for run in runs], SAMPLED[section])
        first += count
    params["first_stages"] = STAGES["cc"]
    params["cycle_charge"] = model_fit.spread([run["supply_current"] for run in runs], 0.05) / frequency

    # the ring's slope from one more run at a fifth more supply
    higher = stage_run(runner, 1.2 * vdd, 0.0, "supply")
    if higher["frequency"] <= frequency:
        raise BenchError("the ring does not speed up with its supply")
    params["ring_slope"] = 0.2 * vdd / math.log(higher["frequency"] / frequency)

    diode = diode_run(runner, temp)
    params["diode_saturation"] = diode["saturation_a"]
    params["diode_ideality"] = diode["ideality"]
    return params


# model runs

def compile_model(runner):
    target = runner.workdir / "chugstart.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "chugstart.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError("openvaf: " + result.stdout + result.stderr)
    return target


def model_run(runner, params, vdd, store, stop_rule, name):
    osdi = compile_model(runner)
    values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    lines = [f"averaged model, {name}", ".control", f"pre_osdi {osdi}", ".endc",
             f".include {runner.header}",
             f"vgen gen 0 pwl 0 0 1u {vdd}", "rgen gen vin 4", "cin vin 0 1u",
             "nmacro vin 0 vcp chugstart_model",
             f".model chugstart_model chugstart_avg {values}",
             store,
             ".tran 10u 100 0 1m uic", ".control",
             "save v(vcp) v(nmacro#cycles) i(vgen)",
             stop_rule, "run"]
    return lines


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def start_bench(runner, vdd, temp):
    params = fit(runner, vdd, temp)
    detector = detector_runs(runner)
    trip = detector.pop("trip_v")
    params.update(detector)
    lines = model_run(runner, params, vdd,
                      "xstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=245 l=245\ncwvcp vcp 0 150f",
                      f"stop when v(vcp) > {trip:g}", "start")
    # a model whose store settles below the trip has no start time, and the
    # missing t_start_ms then fails its row
    lines += ["let end_v = v(vcp)[length(v(vcp)) - 1]",
              "let end_s = time[length(time) - 1]",
              "print end_v", "print end_s",
              f"if end_v >= {trip:g}",
              f"  meas tran t_start when v(vcp)={trip:g} rise=1",
              "  let t_start_ms = t_start * 1e3",
              "  print t_start_ms",
              "end", ".endc"]
    output = runner.run("model_start", lines)
    print_figures({"ring_khz": params["ring_hz"] * 1e-3, "trip_v": trip})
    end_v, end_s = measured(output, "end_v"), measured(output, "end_s")
    if end_v < trip:
        print(f"the model's V_CP is {end_v:.4g} V after {end_s:.4g} s, below the trip")
        print_figures({"model_vcp_end_v": end_v})
        return
    t_start = measured(output, "t_start_ms")
    print_figures({"charge_ms": t_start, "t_start_ms": t_start})


def bench_lines(runner, name):
    """A deck of benches/ on this corner's header and cells, with its includes made absolute."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines = [deck[0], f".include {runner.header}", f".include {runner.netlist}"]
    for row in deck[1:]:
        row = row.replace(".include ../cells/", f".include {ROOT / 'cells'}/")
        row = re.sub(r"^\.include (\w+\.inc)$", lambda m: f".include {ROOT / 'benches' / m.group(1)}", row)
        if row.strip() == ".end":
            continue
        lines.append(row)
    return lines


def rise_bench(runner, vdd, temp):
    # transistors first: the rise deck on this corner's cells
    output = runner.run("rise_transistors", bench_lines(runner, "rise"))
    rise_mv = measured(output, "rise_mv")
    print_figures({"rise_mv": rise_mv})

    # the transistors' figure stands alone when the model cannot be fitted,
    # and the missing error_pct then fails its row
    try:
        params = fit(runner, vdd, temp)
    except (BenchError, model_fit.FitError) as failure:
        print(f"no model at this corner: {failure}")
        return
    lines = model_run(runner, params, vdd,
                      "xstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7",
                      "stop when v(nmacro#cycles) > 0.2", "rise")
    lines += ["meas tran t_end when v(nmacro#cycles)=0.2 rise=1",
              "meas tran v_end find v(vcp) at=t_end",
              "let model_mv = v_end * 1e3", "print model_mv", ".endc"]
    output = runner.run("model_rise", lines)
    model_mv = measured(output, "model_mv")
    print_figures({"model_rise_mv": model_mv,
                   "error_pct": model_fit.error_pct(model_mv, rise_mv)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["start", "rise"])
    args = parser.parse_args()
    try:
        runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"missing environment {missing}", file=sys.stderr)
        return 2
    try:
        if args.bench == "start":
            start_bench(runner, vdd, temp)
        else:
            rise_bench(runner, vdd, temp)
    except (BenchError, model_fit.FitError) as failure:
        print(f"failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
