"""Measurements on ngspice waveforms, as used by the benches and the trim search."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, *names):
    """The first of the named vectors that the table holds."""
    for name in names:
        if name.lower() in table:
            return table[name.lower()]
    raise MeasureError(f"none of {', '.join(names)} in the table, which holds {', '.join(table)}")


def crossings(time, values, level, edge):
    """Times at which the waveform crosses the level, by linear interpolation. edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def midlevel(values):
    """Halfway between the lowest and highest sample, for a signal that swings rail to rail."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low <= 0:
        raise MeasureError("the signal never moves")
    return 0.5 * (low + high)


def edges(time, values, edge="rise", level=None):
    level = midlevel(values) if level is None else level
    return crossings(time, values, level, edge)


RUNT_SHARE = 0.5


def frequency(time, values, skip=2, edge="rise", least=3):
    """Mean frequency over whole periods, after the first skip periods."""
    found = edges(time, values, edge)
    if len(found) < skip + least + 1:
        raise MeasureError(f"{len(found)} {edge} edges, too few for {least} periods after {skip} skipped")
    used = found[skip:]

    # a runt output pulse adds an edge that a counter may also see, so it voids the reading
    periods = np.diff(used)
    if np.min(periods) < RUNT_SHARE * np.median(periods):
        raise MeasureError(f"a period of {np.min(periods) * 1e9:.3g} ns against a median of "
                           f"{np.median(periods) * 1e9:.3g} ns, so the output gave a spurious edge")
    return (len(used) - 1) / (used[-1] - used[0])


def settled_frequency(time, values, count, spread=0.01, edge="rise"):
    """Mean frequency over the last count whole periods of a run, which must agree within spread.

    Edges near the start of a run, before the oscillation has settled, are left out."""
    found = edges(time, values, edge)
    if len(found) < count + 1:
        raise MeasureError(f"{len(found)} {edge} edges, too few for {count} periods")
    periods = np.diff(found[-count - 1:])
    if np.max(periods) > (1 + spread) * np.min(periods):
        raise MeasureError(f"the last {count} periods run from {np.min(periods) * 1e9:.4g} to "
                           f"{np.max(periods) * 1e9:.4g} ns, so the oscillation had not settled")
    return count / float(np.sum(periods))


def mean_over_periods(time, values, marks):
    """Mean of a waveform from the first to the last mark, by trapezoids."""
    if len(marks) < 2:
        raise MeasureError("fewer than two marks, so no whole period")
    start, stop = marks[0], marks[-1]
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def nonlinearity_c(temperature, current):
    """Largest distance from the best-fit line, in degrees: residual divided by the fitted slope."""
    temperature, current = np.asarray(temperature, float), np.asarray(current, float)
    if len(temperature) < 5:
        raise MeasureError("too few temperatures for a line and its bow")
    slope, offset = np.polyfit(temperature, current, 1)
    if slope <= 0:
        raise MeasureError("the current does not rise with temperature")
    residual = current - (slope * temperature + offset)
    return float(np.max(np.abs(residual)) / slope)


def overshoot_pct(time, values, step_time, before=5e-6, after=5e-6):
    """Peak beyond the final value after a step, in percent of the step's settled change."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] < step_time - before or not time[-1] > step_time + after:
        raise MeasureError("the run does not span the step with room on both sides")
    start = float(np.mean(values[(time >= step_time - before) & (time < step_time)]))
    final = float(np.mean(values[time >= time[-1] - after]))
    change = final - start
    scale = max(abs(start), abs(final))
    if abs(change) < 1e-4 * scale:
        raise MeasureError("the step moved nothing")
    later = values[time > step_time]
    beyond = np.max((later - final) * math.copysign(1, change))
    return float(max(beyond, 0) / abs(change) * 100)


def ramp_end(time, supply, tolerance=1e-3):
    """First time at which the supply comes within tolerance of its final value."""
    final = float(supply[-1])
    if final <= 0.5:
        raise MeasureError("the supply never came up")
    index = np.nonzero(supply >= final - tolerance)[0]
    return float(time[index[0]])


def startup_error_pct(time, supply, current, wait=10e-6, window=10e-6):
    """Current a wait after the supply ramp, against its mean over the last window, in percent."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    end = ramp_end(time, np.asarray(supply, float))
    if time[-1] - window < end + wait:
        raise MeasureError("the run ends before the settled window")
    settled = float(np.mean(current[time >= time[-1] - window]))
    if abs(settled) <= 0:
        raise MeasureError("the settled current is zero")
    then = float(np.interp(end + wait, time, current))
    return abs(then - settled) / abs(settled) * 100


def settle_time(time, supply, output, tolerance=0.05, settled_periods=5):
    """Time from the end of the supply ramp until every later period lies within tolerance of the settled period."""
    time = np.asarray(time, float)
    end = ramp_end(time, np.asarray(supply, float))
    found = edges(time, output, "rise")
    if len(found) < 2 * settled_periods + 2:
        raise MeasureError(f"{len(found)} rising edges, too few to show a settled oscillation")
    period = np.diff(found)
    settled = float(np.mean(period[-settled_periods:]))
    before = float(np.mean(period[-2 * settled_periods:-settled_periods]))
    # the run must end settled: the mean period still drifting is refused, while a lone period a
    # time step short (seen at 125 C on the 10 ns step) is not
    drift = abs(settled / before - 1)
    if drift > tolerance / 5:
        raise MeasureError(f"the mean period still drifts by {drift:.1%} over the last {2 * settled_periods} periods")
    outside = np.nonzero(np.abs(period / settled - 1) > tolerance)[0]
    if len(outside) == 0:
        first = found[0]
    else:
        first = found[outside[-1] + 1]
    # The time up to the first edge counts: before it there is no period at all.
    return max(float(first - end), 0.0)


def swing_margins(time, ota, tail, trip, vdd, skip=2):
    """The OTA output's margins about the following inverter's threshold, as (above, below) in volts.

    The threshold is the OTA level at which the inverter output falls through half the supply. The
    OTA cannot rise above its tail node, so above is the tail less the threshold at that instant,
    and below is the threshold less the OTA's lowest level since the previous transition. Each is
    the worst over the periods after the first skip."""
    time, ota, tail, trip = (np.asarray(vector, float) for vector in (time, ota, tail, trip))
    falls = crossings(time, trip, vdd / 2, "fall")
    if len(falls) < skip + 3:
        raise MeasureError(f"{len(falls)} inverter transitions, too few")
    above, below = [], []
    for start, stop in zip(falls[skip:-1], falls[skip + 1:]):
        threshold = float(np.interp(stop, time, ota))
        above.append(float(np.interp(stop, time, tail)) - threshold)
        below.append(threshold - float(np.min(ota[(time > start) & (time < stop)])))
    return min(above), min(below)


def delay(time, first, second, level_first, level_second, edge_first, edge_second, skip=2):
    """Mean time from each edge of the first waveform to the nearest edge of the second.

    The nearest edge may come first where a slow first waveform crosses its level late, and the
    delay is then negative. Edges more than a quarter of the median spacing apart are not paired."""
    starts = crossings(time, first, level_first, edge_first)[skip:]
    ends = crossings(time, second, level_second, edge_second)
    if len(starts) < 2 or not len(ends):
        raise MeasureError("fewer than two edge pairs for the delay")
    window = 0.25 * float(np.median(np.diff(starts)))
    found = []
    for start in starts:
        nearest = ends[np.argmin(np.abs(ends - start))]
        if abs(nearest - start) < window:
            found.append(nearest - start)
    if len(found) < 2:
        raise MeasureError("fewer than two edge pairs for the delay")
    return float(np.mean(found))


def ramp_cycles(time, ramp, reference, low_share=0.5, high_share=0.9):
    """Times at which the ramp rises through high_share of the reference after having fallen below
    low_share of it, one for each charge of the timing capacitor.

    The comparator can fire a millivolt or two short of the reference, so the ramp is not required to
    reach it. A ramp cut short by a partial discharge and charged again counts once."""
    time, ramp = np.asarray(time, float), np.asarray(ramp, float)
    reference = np.broadcast_to(np.asarray(reference, float), ramp.shape)
    low, high = low_share * reference, high_share * reference
    starts, armed = [], bool(ramp[0] < low[0])
    for index in range(1, len(ramp)):
        if ramp[index] < low[index]:
            armed = True
        elif armed and ramp[index - 1] <= high[index - 1] and ramp[index] > high[index]:
            before = ramp[index - 1] - high[index - 1]
            after = ramp[index] - high[index]
            starts.append(time[index - 1] + before / (before - after) * (time[index] - time[index - 1]))
            armed = False
    return np.array(starts)


PULSE_SHARE = 0.25


def pulse_errors(time, ramp, reference, outputs, vdd, least=3):
    """Pulses beyond or short of one on each output in every whole ramp cycle.

    A pulse is a rise through a quarter of the supply, low enough that a runt which a counter might
    still see is counted. Only whole cycles, from one crossing to the next, are judged."""
    starts = ramp_cycles(time, ramp, reference)
    if len(starts) < least + 1:
        raise MeasureError(f"{len(starts)} ramp crossings, too few for {least} whole cycles")
    errors = 0
    for output in outputs:
        rises = crossings(time, output, PULSE_SHARE * vdd, "rise")
        counts = np.histogram(rises, bins=starts)[0]
        errors += int(np.sum(np.abs(counts - 1)))
    return errors


def release_delay(time, pulse, causes, level, skip=2):
    """Mean time from the last cause of each pulse's end to the end itself.

    causes holds (waveform, level, edge) for each signal that can end the pulse. The latest of their
    edges inside a pulse is the one that ended it."""
    rises, falls = crossings(time, pulse, level, "rise")[skip:], crossings(time, pulse, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        ends = [edge for waveform, cause_level, cause_edge in causes
                for edge in crossings(time, waveform, cause_level, cause_edge) if rise < edge < later[0]]
        if not ends:
            raise MeasureError(f"the pulse at {rise * 1e9:.4g} ns ended with no cause")
        found.append(later[0] - max(ends))
    if len(found) < 2:
        raise MeasureError("fewer than two whole pulses for the release delay")
    return float(np.mean(found))
