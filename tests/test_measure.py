import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from measure import (MeasureError, ladder_currents, open_circuit_voltage,
                     parse_figures, settled)

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# parse_figures

def test_parse_reads_meas_lines():
    text = (CASES / "pump_run.log").read_text()
    got = parse_figures(text, ["iout_lo", "iout_hi", "vhold_lo"])
    assert got["iout_lo"] == pytest.approx(3.1e-9)
    assert got["iout_hi"] == pytest.approx(-4.0e-10)
    assert got["vhold_lo"] == pytest.approx(0.6)


def test_parse_last_printing_wins():
    got = parse_figures("x = 1\nx = 2\n", ["x"])
    assert got["x"] == 2


def test_parse_missing_name_fails():
    with pytest.raises(MeasureError, match="not printed: iout_hi"):
        parse_figures("iout_lo = 1e-9\n", ["iout_lo", "iout_hi"])


def test_parse_garbled_value_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        parse_figures("iout_lo = 1.2e-9x\n", ["iout_lo"])


def test_parse_nan_fails():
    with pytest.raises(MeasureError, match="nan"):
        parse_figures("iout_lo = nan\n", ["iout_lo"])


# open_circuit_voltage

def test_open_circuit_known_line():
    # 1.4 V open circuit behind 200 MOhm: 4 nA at 0.6 V, 1.5 nA at 1.1 V
    assert open_circuit_voltage(0.6, 4e-9, 1.1, 1.5e-9) == pytest.approx(1.4, abs=1e-9)


def test_open_circuit_below_high_point():
    # 1.0 V open circuit: the high held point draws current back
    assert open_circuit_voltage(0.6, 2e-9, 1.1, -0.5e-9) == pytest.approx(1.0, abs=1e-9)


def test_open_circuit_swapped_currents_fail():
    with pytest.raises(MeasureError, match="does not fall"):
        open_circuit_voltage(0.6, 1.5e-9, 1.1, 4e-9)


def test_open_circuit_swapped_points_fail():
    with pytest.raises(MeasureError, match="out of order"):
        open_circuit_voltage(1.1, 1.5e-9, 0.6, 4e-9)


# ladder_currents and settled

def test_ladder_settled_when_no_drift():
    first, last = ladder_currents(3e-9, [10e-12] * 17, [0.0] * 17)
    assert first == last == 3e-9
    assert settled(first, last)


def test_ladder_charging_reads_high_at_first_stage():
    # every node still rising 1 mV per ms on 10 pF: 17 x 10 pA on top of 1 nA
    first, last = ladder_currents(1e-9, [10e-12] * 17, [1.0] * 17)
    assert first == pytest.approx(1.17e-9)
    assert last == 1e-9
    assert not settled(first, last)


def test_ladder_discharging_reads_low_at_first_stage():
    first, last = ladder_currents(2e-9, [10e-12] * 4, [-2.0] * 4)
    assert first == pytest.approx(1.92e-9)
    assert settled(first, last)
    assert not settled(first, last, tolerance=0.03)


def test_settled_is_symmetric():
    assert settled(1.0, 1.06) == settled(1.06, 1.0) is False
    assert settled(1.0, 1.04) == settled(1.04, 1.0) is True


def test_ladder_length_mismatch_fails():
    with pytest.raises(MeasureError, match="drift rates"):
        ladder_currents(1e-9, [10e-12] * 3, [0.0] * 2)


def test_settled_zero_fails():
    with pytest.raises(MeasureError):
        settled(0.0, 0.0)


def test_open_circuit_is_finite_for_steep_line():
    assert math.isfinite(open_circuit_voltage(0.6, 1e-6, 1.1, 1e-9))
