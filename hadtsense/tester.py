"""Production trim of hadtsense on the tester, from reciprocal counts of FOUT."""

import re
from dataclasses import dataclass

import numpy as np

from .constants import (COUNTER_CLOCK, COUNTER_GATE, GAIN_CODES, GAIN_MID, OFFSET_CODES, OFFSET_MID, T_FN,
                        TRIM_HIGH_C, TRIM_LOW_C)
from .trim import TrimError, charge_time, needed_gain, nominal_frequency, nominal_ratio, ratio

# gain legs GAIN0 to GAIN11 in base cells, nominal, and the cells that are always on
GAIN_WEIGHTS = (0.01226, 0.02397, 0.04798, 0.09075, 0.16495, 0.32996, 0.65996, 1.0, 2.0, 4.0, 7.4731, 12.0)
BASE_CELLS = 18
FINE_BITS = 7

# offset codes read at both trim points, evenly spread and holding both ends
OFFSET_GRID = (0, 42, 85, 128, 170, 213, 255)

READING_LIMIT = 30
REREAD_LIMIT = 4
COARSE_READS = 4
FINE_READS = 4

# the count may end up to this many ticks outside the gate, from the clock's phase and the jitter
GATE_SLACK = 2

COUNT_LINE = re.compile(r"([0-9]+)[ \t]+([0-9]+)")


class Rejected(Exception):
    """A part that the tester does not trim, with the reason as the message and the readings taken."""

    def __init__(self, reason, log=()):
        super().__init__(reason)
        self.log = tuple(log)


class CountError(ValueError):
    """A counter line that gives no frequency."""


@dataclass(frozen=True)
class Reading:
    temperature: float
    offset: int
    gain: int
    line: object
    frequency: float = None


@dataclass(frozen=True)
class Result:
    offset: int
    gain: int
    readings: int
    offset_code: float = None
    log: tuple = ()


def counted_frequency(line):
    """FOUT from the counter's raw line 'PERIODS TICKS'."""
    if line is None:
        raise CountError("no reading")
    found = COUNT_LINE.fullmatch(line.strip()) if isinstance(line, str) else None
    if not found:
        raise CountError(f"garbled reading {line!r}")
    periods, ticks = int(found[1]), int(found[2])
    if periods == 0 or ticks == 0:
        raise CountError(f"garbled reading {line!r}, a count of zero")

    # the gate closes on the first FOUT edge after COUNTER_GATE, so the count spans the gate and
    # less than one more period
    gate = COUNTER_GATE * COUNTER_CLOCK
    if not gate - GATE_SLACK <= ticks <= gate + ticks / periods + GATE_SLACK:
        raise CountError(f"{periods} periods in {ticks} ticks cannot come from a gate of {gate:.0f} ticks")

    frequency = periods * COUNTER_CLOCK / ticks
    if frequency >= 1 / T_FN:
        raise CountError(f"{periods} periods in {ticks} ticks is {frequency / 1e6:.1f} MHz, above 1/t_fn")
    return frequency


def nominal_gain_ratios():
    """I_osc of every gain code against the mid code, from the nominal leg weights."""
    bits = (np.arange(GAIN_CODES)[:, None] >> np.arange(len(GAIN_WEIGHTS))) & 1
    cells = BASE_CELLS + bits @ np.array(GAIN_WEIGHTS)
    return cells / cells[GAIN_MID]


class Insertion:
    """One part in the handler: its temperature, its codes and every reading, counted."""

    def __init__(self, instrument, limit=READING_LIMIT):
        self.instrument = instrument
        self.limit = limit
        self.temperature = None
        self.log = []

    def reject(self, reason):
        raise Rejected(reason, self.log)

    def heat(self, temperature):
        self.instrument.set_temperature(temperature)
        self.temperature = temperature

    def read(self, offset, gain):
        if len(self.log) >= self.limit:
            self.reject(f"the budget of {self.limit} readings is spent")
        self.instrument.set_codes(offset, gain)
        line = self.instrument.count()
        try:
            frequency = counted_frequency(line)
        except CountError as error:
            self.log.append(Reading(self.temperature, offset, gain, line))
            self.reject(f"{error} at {self.temperature:g} C, offset code {offset}, gain code {gain}")
        self.log.append(Reading(self.temperature, offset, gain, line, frequency))
        return frequency

    def result(self, offset, gain, offset_code=None):
        return Result(int(offset), int(gain), len(self.log), offset_code, tuple(self.log))


def turning_points(ratios):
    """Grid points at either end of every step against the ratio's direction."""
    signs = np.sign(np.diff(ratios))
    direction = np.sign(np.sum(signs)) or np.sign(ratios[-1] - ratios[0]) or 1.0
    points = set()
    for step in np.nonzero(signs != direction)[0]:
        points.update((int(step), int(step) + 1))
    return sorted(points)


def grid_code(grid, ratios, target):
    """Fractional code at which the ratio meets the target, by a cubic through the four grid points
    about the crossing, or by a straight line from the nearer end outside the grid."""
    grid, ratios = np.asarray(grid, float), np.asarray(ratios, float)
    if ratios[-1] < ratios[0]:
        grid, ratios = grid[::-1], ratios[::-1]
    if target < ratios[0]:
        return float(grid[0] + (target - ratios[0]) * (grid[1] - grid[0]) / (ratios[1] - ratios[0]))
    if target > ratios[-1]:
        return float(grid[-1] + (target - ratios[-1]) * (grid[-1] - grid[-2]) / (ratios[-1] - ratios[-2]))

    step = int(np.clip(np.searchsorted(ratios, target) - 1, 0, len(grid) - 2))
    first = int(np.clip(step - 1, 0, len(grid) - 4))
    near = slice(first, first + 4)
    roots = np.roots(np.polyfit(grid[near] - grid[step], ratios[near] - target, 3)) + grid[step]
    low, high = sorted((grid[step], grid[step + 1]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and low - 1e-9 <= root.real <= high + 1e-9]
    if len(inside) != 1:
        raise TrimError(f"the cubic meets the nominal ratio {len(inside)} times between codes {low:g} and {high:g}")
    return float(inside[0])


def find_offset(insertion):
    insertion.heat(TRIM_LOW_C)
    low = [insertion.read(code, GAIN_MID) for code in OFFSET_GRID]
    insertion.heat(TRIM_HIGH_C)
    high = [insertion.read(code, GAIN_MID) for code in OFFSET_GRID]

    # a turn is read again once at 110 C, since the 30 C readings lie behind the temperature change
    points = turning_points(ratio(low, high))
    if len(points) > REREAD_LIMIT:
        insertion.reject(f"the offset ratio turns at codes {', '.join(str(OFFSET_GRID[p]) for p in points)}")
    if points:
        for point in points:
            high[point] = insertion.read(OFFSET_GRID[point], GAIN_MID)
        again = turning_points(ratio(low, high))
        if again:
            codes = ", ".join(str(OFFSET_GRID[p]) for p in again)
            insertion.reject(f"the offset ratio still turns at codes {codes} after one reread")

    try:
        code = grid_code(OFFSET_GRID, ratio(low, high), nominal_ratio())
    except TrimError as error:
        insertion.reject(str(error))
    whole = int(np.floor(code + 0.5))
    if not 0 <= whole < OFFSET_CODES:
        insertion.reject(f"needs offset code {code:.1f}, outside 0 to {OFFSET_CODES - 1}")
    return whole, code


def find_gain(insertion, offset, temperature):
    """Gain code whose reading lies nearest the nominal line at this temperature."""
    target = float(nominal_frequency(temperature))
    middle = insertion.read(offset, GAIN_MID)
    wanted = needed_gain(1.0, middle, temperature)
    nominal = nominal_gain_ratios()
    group = np.arange(GAIN_CODES) >> FINE_BITS
    read = {GAIN_MID: middle}

    # deviation of the read ratio from the nominal one, for each group of fine codes
    deviation = np.full(group[-1] + 1, np.nan)
    deviation[GAIN_MID >> FINE_BITS] = 0.0
    latest = 0.0

    def predicted():
        return nominal + np.where(np.isnan(deviation), latest, deviation)[group]

    def take(code):
        nonlocal latest
        read[code] = insertion.read(offset, code)
        latest = float(charge_time(middle) / charge_time(read[code])) - nominal[code]
        deviation[group[code]] = latest

    # coarse: predict from the nominal weights, read, correct, until the prediction stays put
    for _ in range(COARSE_READS):
        code = int(np.argmin(np.abs(predicted() - wanted)))
        if code in read:
            break
        take(code)

    # fine: the nearest unread neighbours by prediction, since the carries are not monotonic
    order = np.argsort(np.abs(predicted() - wanted), kind="stable")
    for code in [int(code) for code in order[:len(read) + FINE_READS] if code not in read][:FINE_READS]:
        take(code)

    # the end of the range on the target's side, when no reading lies beyond it
    frequencies = np.array(list(read.values()))
    if np.all(frequencies > target) and 0 not in read:
        take(0)
    elif np.all(frequencies < target) and GAIN_CODES - 1 not in read:
        take(GAIN_CODES - 1)

    if 0 in read and target < read[0]:
        insertion.reject(f"needs gain {wanted:.4f} of the mid code, below what gain code 0 gives "
                         f"({read[0] / 1e6:.6f} MHz against {target / 1e6:.6f} MHz)")
    if GAIN_CODES - 1 in read and target > read[GAIN_CODES - 1]:
        insertion.reject(f"needs gain {wanted:.4f} of the mid code, above what gain code {GAIN_CODES - 1} gives "
                         f"({read[GAIN_CODES - 1] / 1e6:.6f} MHz against {target / 1e6:.6f} MHz)")
    return min(read, key=lambda code: abs(read[code] - target))


def trim(instrument):
    """Two-point trim: offset from the ratio at 30 and 110 C, then gain at 110 C."""
    insertion = Insertion(instrument)
    offset, code = find_offset(insertion)
    gain = find_gain(insertion, offset, TRIM_HIGH_C)
    return insertion.result(offset, gain, code)


def trim_one_point(instrument):
    """One-point trim: offset left at mid code, gain at 30 C."""
    insertion = Insertion(instrument)
    insertion.heat(TRIM_LOW_C)
    gain = find_gain(insertion, OFFSET_MID, TRIM_LOW_C)
    return insertion.result(OFFSET_MID, gain)
