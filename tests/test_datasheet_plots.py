import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_plots  # noqa: E402


def write_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text(text)


def test_figure_with_and_without_a_plot_prefix():
    text = "tran1.f_khz = 1.968e+00\nvhold_lo = 0.6\n"
    assert datasheet_plots.figure(text, "f_khz") == pytest.approx(1.968)
    assert datasheet_plots.figure(text, "vhold_lo") == pytest.approx(0.6)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figure(text, "swing_pct")


def test_ring_curves_sorted_by_supply(tmp_path):
    write_run(tmp_path, "tt_vdd_0.15", "tran1.f_khz = 12.0\n")
    write_run(tmp_path, "tt_vdd_0.1", "tran1.f_khz = 2.0\n")
    write_run(tmp_path, "slow_vdd_0.1", "no cycles\n")
    write_run(tmp_path, "nokit_vdd_0.1", "tran1.f_khz = 9.0\n")
    curves = datasheet_plots.ring_curves(tmp_path)
    assert curves == {"tt": [(0.1, 2.0), (0.15, 12.0)]}


def test_ring_curves_fail_without_runs(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.ring_curves(tmp_path)


def test_pump_points_need_both_held_levels(tmp_path):
    write_run(tmp_path, "tt_vdd_0.1", "vhold_lo = 0.6\niout_lo = 1.4e-10\nvhold_hi = 1.1\niout_hi = 9e-11\n")
    assert datasheet_plots.pump_points(tmp_path) == {"tt": [(0.6, 1.4e-10), (1.1, 9e-11)]}
    write_run(tmp_path, "fast_vdd_0.1", "vhold_lo = 0.6\niout_lo = 1.2e-9\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.pump_points(tmp_path)


def test_trip_samples_by_corner(tmp_path):
    write_run(tmp_path, "tt_sample_1", "trip_v              =  7.61e-01\n")
    write_run(tmp_path, "tt_sample_2", "trip_v              =  7.74e-01\n")
    write_run(tmp_path, "fast_sample_1", "trip_v              =  7.0e-01\n")
    write_run(tmp_path, "tt_vdd_0.1", "trip_v              =  9.9e-01\n")
    assert datasheet_plots.trip_samples(tmp_path) == {"tt": [0.761, 0.774], "fast": [0.70]}
    write_run(tmp_path, "slow_sample_1", "no strobe\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.trip_samples(tmp_path)
