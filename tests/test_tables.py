import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tables  # noqa: E402
from tables import TableError  # noqa: E402


WRDATA = """ v-sweep        i(vm0)         i(vm1)
 0.0000000e+00  2.0000000e-13 -4.0000000e-13
 1.0000000e-01  4.0000000e-12 -8.0000000e-12
 2.0000000e-01  8.0000000e-11 -1.6000000e-10
"""


# wrdata parsing

def test_parse_wrdata_reads_columns_by_name():
    table = tables.parse_wrdata(WRDATA)
    assert list(table) == ["v-sweep", "i(vm0)", "i(vm1)"]
    assert table["v-sweep"].tolist() == [0.0, 0.1, 0.2]
    assert table["i(vm1)"][2] == pytest.approx(-1.6e-10)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep i(vm0)\n", "no data rows"),
    (" v-sweep i(vm0)\n 0.0 1e-12\n 0.1\n", "line 3 has 1 values for 2 columns"),
    (" v-sweep i(vm0)\n 0.0 abc\n", "not numeric"),
    (" v-sweep i(vm0)\n 0.0 nan\n", "not finite"),
    (" 0.0 1e-12\n 0.1 2e-12\n", "holds numbers"),
    (" frequency i(vc) i(vc)\n 1e6 0 -1e-6\n", "repeated column names"),
])
def test_parse_wrdata_rejects_garbled_input(text, message):
    with pytest.raises(TableError, match=message):
        tables.parse_wrdata(text)


def test_missing_column_names_what_was_found():
    with pytest.raises(TableError, match="no column 'i\\(vm7\\)'.*i\\(vm0\\)"):
        tables.column(tables.parse_wrdata(WRDATA), "i(vm7)")


# drain current and gm/ID

def test_drain_current_takes_each_polarity_in_its_own_sense():
    table = tables.parse_wrdata(WRDATA)
    grid = table["v-sweep"]
    assert tables.drain_current(grid, table["i(vm0)"], 0.1, "n") == pytest.approx(4e-12)
    assert tables.drain_current(grid, table["i(vm1)"], 0.1, "p") == pytest.approx(8e-12)


def test_drain_current_rejects_the_wrong_sign_and_a_point_off_the_grid():
    table = tables.parse_wrdata(WRDATA)
    grid = table["v-sweep"]
    with pytest.raises(TableError, match="wrong sign for a pfet"):
        tables.drain_current(grid, table["i(vm0)"], 0.1, "p")
    with pytest.raises(TableError, match="wrong sign for a nfet"):
        tables.drain_current(grid, table["i(vm1)"], 0.1, "n")
    with pytest.raises(TableError, match="no sweep point at 0.15"):
        tables.drain_current(grid, table["i(vm0)"], 0.15, "n")


def test_gm_over_id_of_an_exponential_is_one_over_its_slope():
    grid = np.round(np.arange(0, 0.31, 0.01), 10)
    slope = 0.04
    current = 1e-13 * np.exp(grid / slope)
    assert tables.gm_over_id(grid, current, 0.1, "n") == pytest.approx(25.0, rel=1e-9)
    assert tables.gm_over_id(grid, -current, 0.2, "p") == pytest.approx(25.0, rel=1e-9)
    steeper = 1e-13 * np.exp(grid / (slope / 2))
    assert tables.gm_over_id(grid, steeper, 0.1, "n") == pytest.approx(50.0, rel=1e-9)


def test_gm_over_id_needs_points_on_both_sides():
    grid = np.array([0.0, 0.1, 0.2])
    with pytest.raises(TableError, match="end of the sweep"):
        tables.gm_over_id(grid, np.array([1e-13, 1e-12, 1e-11]), 0.2, "n")


# waveforms

def ramp(time, start, end, low, high):
    return np.interp(time, [start, end], [low, high])


def test_crossings_are_interpolated_and_directional():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.1, 0.1, 0.0, 0.1])
    assert tables.crossings(time, voltage, 0.025, True) == pytest.approx([0.25, 3.25])
    assert tables.crossings(time, voltage, 0.025, False) == pytest.approx([2.75])


def test_inverter_delays_keep_fall_and_rise_apart():
    time = np.linspace(0, 10, 10001)
    vin = np.where(time < 5, ramp(time, 1.0, 1.2, 0, 0.1), ramp(time, 5.0, 5.2, 0.1, 0))
    vout = np.where(time < 5, ramp(time, 1.2, 1.6, 0.1, 0), ramp(time, 6.0, 6.4, 0, 0.1))
    tphl, tplh = tables.inverter_delays(time, vin, vout, 0.1)
    assert tphl == pytest.approx(0.3, abs=1e-6)
    assert tplh == pytest.approx(1.1, abs=1e-6)

    # an input that starts high gives the same pair
    later = time + 3
    vin_first_fall = np.where(time < 3, ramp(time, 1.0, 1.2, 0.1, 0), ramp(time, 5.0, 5.2, 0, 0.1))
    vout_first_rise = np.where(time < 3, ramp(time, 2.0, 2.4, 0, 0.1), ramp(time, 5.2, 5.6, 0.1, 0))
    tphl, tplh = tables.inverter_delays(later, vin_first_fall, vout_first_rise, 0.1)
    assert tphl == pytest.approx(0.3, abs=1e-6)
    assert tplh == pytest.approx(1.1, abs=1e-6)


def test_inverter_delays_fail_when_the_output_never_switches():
    time = np.linspace(0, 10, 1001)
    vin = np.where(time < 5, ramp(time, 1.0, 1.2, 0, 0.1), ramp(time, 5.0, 5.2, 0.1, 0))
    stuck = np.full_like(time, 0.07)
    with pytest.raises(TableError, match="output fall"):
        tables.inverter_delays(time, vin, stuck, 0.1)
    with pytest.raises(TableError, match="both ways"):
        tables.inverter_delays(time, np.zeros_like(time), stuck, 0.1)


def test_settled_levels_read_low_and_high_in_percent():
    time = np.linspace(0, 4, 401)
    vout = np.where(time < 2, 0.003, 0.095)
    low, high = tables.settled_levels(time, vout, 0.1, 1.0, 3.0)
    assert (low, high) == (pytest.approx(3.0), pytest.approx(95.0))
    with pytest.raises(TableError, match="outside the run"):
        tables.settled_levels(time, vout, 0.1, 1.0, 5.0)


# capacitance and ratios

def test_capacitance_from_a_known_mim_current():
    frequency = 1e6
    expected = 206e-15
    assert tables.capacitance(frequency, -2 * math.pi * frequency * expected) == pytest.approx(expected)
    with pytest.raises(TableError, match="not negative"):
        tables.capacitance(frequency, 2 * math.pi * frequency * expected)
    with pytest.raises(TableError, match="not positive"):
        tables.capacitance(0.0, -1e-6)


def test_balance_ratio_and_centre():
    assert tables.balance_ratio(6e-12, 2e-12) == pytest.approx(3.0)
    assert tables.balance_ratio(2e-12, 6e-12) == pytest.approx(1 / 3)
    assert tables.geometric_centre(8.0, 0.5) == pytest.approx(2.0)
    assert tables.geometric_centre(0.5, 8.0) == pytest.approx(2.0)
    with pytest.raises(TableError):
        tables.balance_ratio(0.0, 1e-12)
    with pytest.raises(TableError):
        tables.geometric_centre(-1.0, 2.0)


@pytest.mark.parametrize("row", [{"corner": "tt", "c_f": 0.0}, {"corner": "", "c_f": 1e-13}, {"corner": "tt", "c_f": math.nan}])
def test_check_table_rejects_zero_blank_and_nan(row):
    with pytest.raises(TableError):
        tables.check_table([row], "mim")


# runs

def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture
def kit(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / tables.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_missing_ngspice_exits_non_zero(kit, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(kit / "empty"))
    assert tables.main([str(kit / "out")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not list((kit / "out").glob("*.csv"))


def test_failing_ngspice_exits_non_zero(kit, monkeypatch, capsys):
    bin_folder = fake_ngspice(kit / "bin", "echo 'Error: unknown subckt' ; exit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert tables.main([str(kit / "out")]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_error_in_the_log_fails_even_with_exit_zero(kit, monkeypatch, capsys):
    bin_folder = fake_ngspice(kit / "bin", "echo 'could not find a valid modelname'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert tables.main([str(kit / "out")]) == 1
    assert "could not find a valid modelname" in capsys.readouterr().err


def test_garbled_output_writes_no_table(kit, monkeypatch, capsys):
    body = "for name in dc_0.1.txt dc_0.2.txt tran.txt mim.txt; do printf ' v-sweep i(vm0)\\n 0.0 garbage\\n' > $name; done\nexit 0\n"
    bin_folder = fake_ngspice(kit / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    output = kit / "out"
    output.mkdir()
    (output / "ids.csv").write_text("stale\n")
    assert tables.main([str(output)]) == 1
    assert "not numeric" in capsys.readouterr().err
    assert not list(output.glob("*.csv"))


def test_missing_output_file_fails_with_its_name(kit, monkeypatch, capsys):
    bin_folder = fake_ngspice(kit / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert tables.main([str(kit / "out")]) == 1
    assert "was not written" in capsys.readouterr().err
    assert not list((kit / "out").glob("*.csv"))
