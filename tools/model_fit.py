"""Fits of the averaged model's parameters to block runs."""

import math

import numpy as np


class FitError(RuntimeError):
    pass


def rising_edges(time, signal, level):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise FitError("time and signal must be equal 1-D arrays")
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_average(time, signal, start, end):
    """Mean of a sampled signal between two instants, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"window {start:g} to {end:g} s lies outside the run")
    inside = (time > start) & (time < end)
    points_t = np.concatenate(([start], time[inside], [end]))
    points_y = np.interp(points_t, time, signal)
    area = np.sum((points_y[1:] + points_y[:-1]) * np.diff(points_t)) / 2
    return area / (end - start)


def line(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(np.unique(x)) < 2:
        raise FitError("a line needs two distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def stage(steps, currents, frequency):
    """Conductance and open step of one pump stage.

    A stage held at an output step d above its input delivers
    I = 2 f C_t (s - d), so the line through the held runs gives the
    transfer capacitance C_t and the open-circuit step s.
    """
    if not frequency > 0:
        raise FitError("stage fit needs a positive clock frequency")
    slope, intercept = line(steps, currents)
    conductance = -slope
    if conductance <= 0:
        raise FitError(f"stage current rises with its step (slope {slope:g} A/V)")
    step = intercept / conductance
    if step <= 0:
        raise FitError(f"stage delivers no current at zero step ({intercept:g} A)")
    return {"transfer_f": conductance / (2 * frequency), "step_v": step}


def input_share(steps, branch_means, stage_number):
    """Share of a branch's mean voltage that follows its stage input.

    With every node held at n steps d above vin, stage k's branches sit on
    average at vin + (k - share) d plus a constant, so the slope against d
    gives the share.
    """
    slope, _ = line(steps, branch_means)
    share = stage_number - slope
    if not 0 <= share <= 1:
        raise FitError(f"branch voltage moves {slope:g} times the step at stage {stage_number}")
    return share


def exponential(x, y):
    """y = y0 exp(x / scale), fitted in the log domain."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(y <= 0):
        raise FitError("an exponential fit needs positive values")
    slope, intercept = line(x, np.log(y))
    if slope == 0:
        raise FitError("flat data has no exponential scale")
    return float(math.exp(intercept)), float(1 / slope)


def diode(voltages, currents, thermal_voltage):
    """Saturation current and ideality of a diode-connected MOSFET.

    Below threshold I = I0 exp(V / (n vt)) (1 - exp(-V / vt)), which is a
    line in V once the drain term is divided out.
    """
    v = np.asarray(voltages, dtype=float)
    i = np.asarray(currents, dtype=float)
    if np.any(v <= 0) or np.any(i <= 0):
        raise FitError("a diode fit needs forward points")
    saturation, scale = exponential(v, i / (1 - np.exp(-v / thermal_voltage)))
    ideality = scale / thermal_voltage
    if not 1 <= ideality < 5:
        raise FitError(f"diode ideality {ideality:.2f} is not physical")
    return {"saturation_a": saturation, "ideality": ideality}


def spread(points, relative_limit, scale=None):
    """Mean of points that must agree within a share of the scale, by default their mean.

    A stage current near its zero crossing is judged against the largest
    current of the fit, not against its own small mean.
    """
    points = np.asarray(points, dtype=float)
    mean = float(np.mean(points))
    scale = abs(mean) if scale is None else abs(scale)
    worst = float(np.max(np.abs(points - mean)))
    if scale == 0 or worst > relative_limit * scale:
        raise FitError(f"points spread by {worst:g} about {mean:g}")
    return mean


def error_pct(model, transistors):
    if transistors <= 0:
        raise FitError("the transistor figure must be positive")
    return 100 * abs(model - transistors) / transistors
