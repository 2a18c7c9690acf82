"""Trim arithmetic shared by the tester and the benches."""

import numpy as np

from .constants import F_27, T_0N, T_FN, TRIM_HIGH_C, TRIM_LOW_C


class TrimError(ValueError):
    """A part that the trim cannot bring onto the nominal line."""


def nominal_frequency(temperature):
    return F_27 * (np.asarray(temperature, float) - T_0N) / (27.0 - T_0N)


def reading(frequency):
    """Temperature read through the nominal line."""
    return T_0N + (27.0 - T_0N) * np.asarray(frequency, float) / F_27


def charge_time(frequency):
    """Period less the nominal gate delay t_fn."""
    frequency = np.asarray(frequency, float)
    if np.any(frequency <= 0):
        raise TrimError("a frequency that is not positive")
    return 1.0 / frequency - T_FN


def nominal_ratio():
    return float(charge_time(nominal_frequency(TRIM_LOW_C)) / charge_time(nominal_frequency(TRIM_HIGH_C)))


def ratio(low, high):
    """P(30 C) / P(110 C) from two readings."""
    return charge_time(low) / charge_time(high)


def offset_code(ratios):
    """Fractional offset code at which the ratio meets the nominal one, by interpolation.

    The ratio must fall or rise monotonically with the code. Outside the range the code is
    extrapolated from the nearer end, so a part that cannot be trimmed gives a code below 0 or
    above the last one, never a clamped one."""
    ratios = np.asarray(ratios, float)
    steps = np.diff(ratios)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise TrimError("the ratio is not monotonic in the offset code")
    target = nominal_ratio()
    codes = np.arange(len(ratios), dtype=float)
    if steps[0] < 0:
        ratios, codes = ratios[::-1], codes[::-1]
    if target < ratios[0]:
        return float(codes[0] + (target - ratios[0]) / (ratios[1] - ratios[0]) * (codes[1] - codes[0]))
    if target > ratios[-1]:
        return float(codes[-1] + (target - ratios[-1]) / (ratios[-1] - ratios[-2]) * (codes[-1] - codes[-2]))
    return float(np.interp(target, ratios, codes))


def needed_gain(ratio_now, frequency_now, temperature=TRIM_HIGH_C):
    """Gain ratio that puts the reading at this temperature on the nominal line, from one reading at ratio_now."""
    return ratio_now * float(charge_time(frequency_now) / charge_time(nominal_frequency(temperature)))


def gain_code(ratios, wanted):
    """Code whose ratio lies nearest the wanted one, and the margin in codes left at the nearer end.

    The margin is negative when the wanted ratio lies outside the achievable range, counted in
    steps of the code's average slope there."""
    ratios = np.asarray(ratios, float)
    code = int(np.argmin(np.abs(ratios - wanted)))
    low, high = float(np.min(ratios)), float(np.max(ratios))
    slope = (high - low) / (len(ratios) - 1)
    if wanted < low:
        return code, -(low - wanted) / slope
    if wanted > high:
        return code, -(wanted - high) / slope
    order = np.sort(ratios)
    position = float(np.interp(wanted, order, np.arange(len(order))))
    return code, min(position, len(order) - 1 - position)


def largest_gap(ratios):
    """Largest relative gap between neighbouring achievable ratios."""
    order = np.unique(np.asarray(ratios, float))
    if len(order) < 2:
        raise TrimError("fewer than two distinct settings")
    return float(np.max(order[1:] / order[:-1] - 1))
