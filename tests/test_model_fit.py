import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402


def test_rising_edges_of_a_sine():
    time = np.linspace(0, 10e-3, 20001)
    signal = 0.05 + 0.05 * np.sin(2 * math.pi * 1.5e3 * time)
    edges = model_fit.rising_edges(time, signal, 0.05)
    assert np.allclose(np.diff(edges[1:]), 1 / 1.5e3, rtol=1e-4)
    falling = model_fit.rising_edges(time, -signal, -0.05)
    assert abs(falling[0] - 1 / 3e3) < 1e-6


def test_rising_edges_refuses_unequal_arrays():
    with pytest.raises(model_fit.FitError):
        model_fit.rising_edges([0, 1, 2], [0, 1], 0.5)


def test_window_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert model_fit.window_average(time, 3 * time, 0.25, 0.75) == pytest.approx(1.5)
    with pytest.raises(model_fit.FitError):
        model_fit.window_average(time, time, 0.5, 1.5)


def test_stage_recovers_transfer_and_step():
    steps = [0.0, 0.03, 0.06]
    currents = [2 * 1e3 * 0.8e-12 * (0.07 - step) for step in steps]
    stage = model_fit.stage(steps, currents, 1e3)
    assert stage["transfer_f"] == pytest.approx(0.8e-12)
    assert stage["step_v"] == pytest.approx(0.07)
    reverse = model_fit.stage(steps[::-1], currents[::-1], 1e3)
    assert reverse["transfer_f"] == pytest.approx(0.8e-12)


def test_stage_refuses_a_current_that_grows_with_the_step():
    with pytest.raises(model_fit.FitError):
        model_fit.stage([0.0, 0.05], [1e-10, 2e-10], 1e3)
    with pytest.raises(model_fit.FitError):
        model_fit.stage([0.0, 0.05], [-1e-10, -2e-10], 1e3)
    with pytest.raises(model_fit.FitError):
        model_fit.stage([0.05, 0.05], [1e-10, 2e-10], 1e3)


def test_input_share():
    steps = [0.0, 0.03, 0.06]
    means = [0.12 + (3 - 0.85) * step for step in steps]
    assert model_fit.input_share(steps, means, 3) == pytest.approx(0.85)
    with pytest.raises(model_fit.FitError):
        model_fit.input_share(steps, means, 5)


def test_exponential():
    x = np.array([0.2, 0.4, 0.6])
    scale, length = model_fit.exponential(x, 2e-12 * np.exp(x / 0.1))
    assert scale == pytest.approx(2e-12)
    assert length == pytest.approx(0.1)
    with pytest.raises(model_fit.FitError):
        model_fit.exponential(x, [1e-12, -1e-12, 1e-12])


def test_diode_recovers_saturation_and_ideality():
    thermal = 0.02585
    voltage = np.linspace(0.02, 0.2, 10)
    current = 5e-11 * np.exp(voltage / (1.34 * thermal)) * (1 - np.exp(-voltage / thermal))
    diode = model_fit.diode(voltage, current, thermal)
    assert diode["saturation_a"] == pytest.approx(5e-11)
    assert diode["ideality"] == pytest.approx(1.34)
    with pytest.raises(model_fit.FitError):
        model_fit.diode(voltage, -current, thermal)


def test_spread():
    assert model_fit.spread([1.0, 1.01, 0.99], 0.02) == pytest.approx(1.0)
    with pytest.raises(model_fit.FitError):
        model_fit.spread([1.0, 1.1, 0.9], 0.02)


def test_spread_near_zero_against_a_scale():
    points = [-0.64e-12, -0.60e-12, -0.68e-12]
    with pytest.raises(model_fit.FitError):
        model_fit.spread(points, 0.05)
    assert model_fit.spread(points, 0.05, 150e-12) == pytest.approx(-0.64e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.spread(points, 0.05, 0.5e-12)


def test_error_pct_in_both_orders():
    assert model_fit.error_pct(110, 100) == pytest.approx(10)
    assert model_fit.error_pct(100, 110) == pytest.approx(100 / 11)
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(100, 0)


def test_measured_reads_a_printed_value_and_fails_without_one():
    assert model_bench.measured("t_start_ms = 1.5e+01\n", "t_start_ms") == pytest.approx(15)
    with pytest.raises(model_bench.BenchError):
        model_bench.measured("t_start_ms failed\n", "t_start_ms")


def test_subckt_lines(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt one a b\nr1 a b 1k\n.ends\n.subckt two a b\nc1 a b 1p\n.ends\n")
    assert model_bench.subckt_lines(netlist, "two") == ["c1 a b 1p"]
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_lines(netlist, "three")


def test_bench_lines_make_the_rise_deck_absolute(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    runner = model_bench.Runner(tmp_path / "run", header, netlist)
    lines = model_bench.bench_lines(runner, "rise")
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"
    includes = [row.split()[1] for row in lines if row.startswith(".include")]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert ".end" not in [row.strip() for row in lines]
