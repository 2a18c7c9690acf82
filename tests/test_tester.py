import numpy as np
import pytest

from hadtsense import model, tester, trim
from hadtsense.constants import (COUNTER_CLOCK, COUNTER_GATE, GAIN_CODES, GAIN_MID, OFFSET_MID, T_0N, T_FN, TRIM_HIGH_C,
                                 TRIM_LOW_C)
from hadtsense.tester import Rejected

CHARGE = 1e-12
# unit cells behind each gain leg, GAIN0 to GAIN11, for its share of the mismatch
LEG_CELLS = (76, 38, 76, 10, 22, 44, 88, 1, 2, 4, 9, 12)
TICK = 1 / (COUNTER_GATE * COUNTER_CLOCK)


def nominal_period(temperature):
    return 1 / trim.nominal_frequency(temperature) - T_FN


def constant_charge(temperature):
    return CHARGE * np.ones_like(np.asarray(temperature, float))


def make_part(offset=100.2, gain=1.0, ratios=None, step=0.24, direction=1):
    """A part that lies on the nominal line exactly at a fractional offset code and a gain ratio.

    Each offset code moves its intercept by step, and its charge time is gain times the nominal one
    at mid gain, so that trim's arithmetic must give back offset and gain."""
    def ramp_current(temperature, code):
        shift = direction * step * (np.asarray(code, float) - offset)
        return CHARGE / (gain * nominal_period(np.asarray(temperature, float) - shift))

    ratios = tester.nominal_gain_ratios() if ratios is None else ratios
    return model.Part(ramp_current, ratios, constant_charge)


def shaped_part(offset=100.0, direction=1, bow=0.0, charge_slope=0.0, curvature=0.0):
    """A part with a linear core current, a bowed offset DAC and a charge that moves with temperature."""
    def ramp_current(temperature, code):
        codes = np.asarray(code, float) - 128
        intercept = T_0N + direction * 0.24 * (codes + bow * codes ** 2 / 128 - (offset - 128))
        temperature = np.asarray(temperature, float)
        return 3e-6 * (temperature - intercept) / (27 - T_0N) * (1 + curvature * (temperature - 70) ** 2)

    def charge(temperature):
        return 3e-12 * (1 + charge_slope * (np.asarray(temperature, float) - 27))

    return model.Part(ramp_current, tester.nominal_gain_ratios(), charge)


def mirror(seed, sigma=0.045):
    """Gain ratios of a mirror whose cells each carry sigma of current mismatch."""
    random = np.random.default_rng(seed)
    weights = np.array(tester.GAIN_WEIGHTS) * (1 + sigma * random.standard_normal(12) / np.sqrt(LEG_CELLS))
    base = np.sum(1 + sigma * random.standard_normal(tester.BASE_CELLS))
    bits = (np.arange(GAIN_CODES)[:, None] >> np.arange(12)) & 1
    cells = base + bits @ weights
    return cells / cells[GAIN_MID]


def exact_offset_code(part):
    """Fractional offset code from the exact ratio at every code, by trim's arithmetic."""
    low, high = (np.array([part.frequency(temperature, code, GAIN_MID) for code in range(256)])
                 for temperature in (TRIM_LOW_C, TRIM_HIGH_C))
    return trim.offset_code(trim.ratio(low, high))


def every_gain(part, temperature, offset):
    current = part.gain_ratios / part.gain_ratios[GAIN_MID] * part.ramp_current(temperature, offset)
    return 1 / (part.charge(temperature) / current + part.fixed_delay)


def best_gain(part, temperature, offset):
    """Gain code whose exact frequency lies nearest the nominal line, over every code."""
    return int(np.argmin(np.abs(every_gain(part, temperature, offset) - trim.nominal_frequency(temperature))))


def step_c(part, temperature, offset, gain):
    """Reading change at this temperature for the smallest gain leg about the chosen code."""
    ratio = part.gain_ratios[gain]
    lsb = tester.GAIN_WEIGHTS[0] / (tester.BASE_CELLS + tester.GAIN_WEIGHTS[-1]) / ratio
    return lsb * (temperature - T_0N)


class Counter:
    """A simulated part on the tester, whose counter lines can be edited by codes and temperature.

    edits maps (temperature, offset, gain) to one function of the line for each time that setting is read;
    a setting read more often than it has edits gives true lines after them."""

    def __init__(self, part, edits=None, seed=1, period_jitter=0.0):
        self.simulated = model.SimulatedPart(part, seed, period_jitter)
        self.edits = dict(edits or {})
        self.temperatures = []
        self.settings = []

    @property
    def readings(self):
        return len(self.settings)

    def set_codes(self, offset, gain):
        self.simulated.set_codes(offset, gain)

    def set_temperature(self, temperature):
        self.temperatures.append(temperature)
        self.simulated.set_temperature(temperature)

    def count(self):
        line = self.simulated.count()
        setting = (self.simulated.temperature, self.simulated.offset, self.simulated.gain)
        edits = self.edits.get(setting, [])
        done = self.settings.count(setting)
        self.settings.append(setting)
        return edits[done](line) if done < len(edits) else line


def periods_times(factor):
    def edit(line):
        periods, ticks = line.split()
        return f"{round(int(periods) * factor)} {ticks}"
    return edit


def shifted(periods=0, ticks=0):
    def edit(line):
        counted = [int(word) for word in line.split()]
        return f"{counted[0] + periods} {counted[1] + ticks}"
    return edit


def replaced(text):
    return lambda line: text


# counter lines

def test_counted_frequency_of_a_line():
    assert tester.counted_frequency("1000 20000") == pytest.approx(1.0e6)
    assert tester.counted_frequency(" 1314 20004\r\n") == pytest.approx(1314 * 20e6 / 20004)
    assert tester.counted_frequency("613 20012") == pytest.approx(613 * 20e6 / 20012)


@pytest.mark.parametrize("line", [None, "", "   ", "1000", "1000 20000 7", "1000 20000 Hz", "count 1000 20000",
                                  "1000.0 20000", "1e3 20000", "-1000 20000", "+1000 20000", "1000,20000", "1O00 20000",
                                  "0x3e8 20000", "１０００ 20000", "0 20000", "1000 0", b"1000 20000", 1000,
                                  "1000 40000", "1000 10000", "1000 19990", "1000 20100", "2000000 20000"])
def test_a_missing_garbled_or_impossible_line_gives_no_frequency(line):
    with pytest.raises(tester.CountError):
        tester.counted_frequency(line)


def test_the_gate_allows_one_period_more_and_no_less():
    # 1 MHz gives 20 ticks a period: the gate of 20000 ticks ends within the last one
    assert tester.counted_frequency("1001 20020") == pytest.approx(1.0e6)
    with pytest.raises(tester.CountError):
        tester.counted_frequency("1001 20023")
    assert tester.counted_frequency("1000 19998") == pytest.approx(1000 * 20e6 / 19998)
    with pytest.raises(tester.CountError):
        tester.counted_frequency("1000 19997")


@pytest.mark.parametrize("reading", [0, 9, 14, 16])
def test_a_missing_reading_rejects_the_part_at_once(reading):
    part = make_part()
    plain = tester.trim(Counter(part)).log[reading]
    counter = Counter(part, edits={(plain.temperature, plain.offset, plain.gain): [replaced(None)]})
    with pytest.raises(Rejected, match="no reading") as rejected:
        tester.trim(counter)
    assert counter.readings == reading + 1
    assert len(rejected.value.log) == reading + 1 and rejected.value.log[-1].frequency is None


@pytest.mark.parametrize("text", ["1000 20000 1", "10O0 20000", "", "1000 30000", "0 20000"])
def test_a_garbled_reading_rejects_the_part_with_its_line(text):
    counter = Counter(make_part(), edits={(TRIM_HIGH_C, 85, GAIN_MID): [replaced(text)]})
    with pytest.raises(Rejected, match="at 110 C, offset code 85, gain code 2048") as rejected:
        tester.trim(counter)
    assert repr(text) in str(rejected.value) or "gate" in str(rejected.value)
    assert counter.readings == 10


# gain ratios of the mirror

def test_nominal_gain_ratios_of_the_mirror():
    ratios = tester.nominal_gain_ratios()
    assert ratios[GAIN_MID] == 1.0
    assert ratios[0] == pytest.approx(0.600, abs=5e-4)
    assert ratios[GAIN_CODES - 1] == pytest.approx(1.527, abs=5e-4)
    assert ratios[1] - ratios[0] == pytest.approx(0.01226 / 30)
    # every carry lands short of binary, and from GAIN4 up the ratio falls there
    lsb = ratios[1] - ratios[0]
    for bit in range(1, 12):
        assert ratios[1 << bit] - ratios[(1 << bit) - 1] < lsb
        assert (ratios[(1 << bit) - 1] > ratios[1 << bit]) == (bit >= 4)


def test_mirror_with_mismatch_turns_at_its_carries():
    ratios = mirror(3)
    assert ratios[GAIN_MID] == 1.0
    assert np.sum(np.diff(ratios) < 0) >= 11
    assert 0.58 < ratios[0] < 0.62 and 1.50 < ratios[-1] < 1.56


# offset search

@pytest.mark.parametrize("shape", [{}, {"direction": -1}, {"bow": 0.05}, {"bow": -0.05, "direction": -1},
                                   {"charge_slope": 2e-4, "curvature": 2e-6}, {"charge_slope": -2e-4, "bow": 0.05}])
def test_cubic_over_the_grid_finds_the_code_to_a_small_fraction(shape):
    worst = 0.0
    for offset in np.linspace(-60, 300, 37):
        part = shaped_part(offset, **shape)
        exact = exact_offset_code(part)
        if not 0 <= exact <= 255:
            continue
        low = [part.frequency(TRIM_LOW_C, code, GAIN_MID) for code in tester.OFFSET_GRID]
        high = [part.frequency(TRIM_HIGH_C, code, GAIN_MID) for code in tester.OFFSET_GRID]
        found = tester.grid_code(tester.OFFSET_GRID, trim.ratio(low, high), trim.nominal_ratio())
        worst = max(worst, abs(found - exact))
    assert worst < 0.02


def test_a_straight_line_over_the_grid_would_miss_by_codes():
    worst = 0.0
    for offset in np.linspace(10, 245, 48):
        part = shaped_part(offset, bow=0.05)
        low = [part.frequency(TRIM_LOW_C, code, GAIN_MID) for code in tester.OFFSET_GRID]
        high = [part.frequency(TRIM_HIGH_C, code, GAIN_MID) for code in tester.OFFSET_GRID]
        found = np.interp(trim.offset_code(trim.ratio(low, high)), np.arange(7), tester.OFFSET_GRID)
        worst = max(worst, abs(found - exact_offset_code(part)))
    assert worst > 0.5


@pytest.mark.parametrize("direction", [1, -1])
def test_offset_through_the_counter_within_its_resolution(direction):
    for offset in (3.3, 64.8, 128.0, 190.4, 251.6):
        part = make_part(offset, direction=direction)
        result = tester.trim(Counter(part, seed=int(offset)))
        assert result.offset_code == pytest.approx(offset, abs=0.35)
        assert abs(result.offset - offset) < 0.9


@pytest.mark.parametrize("offset, code", [(-0.1, 0), (255.1, 255)])
def test_offset_just_inside_the_range_is_rounded(offset, code):
    assert tester.trim(Counter(make_part(offset))).offset == code


@pytest.mark.parametrize("offset", [-20.0, -0.9, 255.9, 280.0])
@pytest.mark.parametrize("direction", [1, -1])
def test_offset_outside_the_range_rejects_and_is_not_clamped(offset, direction):
    counter = Counter(make_part(offset, direction=direction))
    with pytest.raises(Rejected, match="offset code") as rejected:
        tester.trim(counter)
    # outside the grid the code is a straight line from its end, which the ratio's bow moves by codes
    reported = float(str(rejected.value).split("offset code ")[1].split(",")[0])
    assert reported == pytest.approx(offset, abs=0.4 + 0.1 * max(-offset, offset - 255))
    assert counter.readings == 14


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("factor", [1.03, 0.97])
def test_a_ratio_that_turns_once_is_read_again_and_trimmed(direction, factor):
    part = make_part(100.2, direction=direction)
    plain = tester.trim(Counter(part))
    counter = Counter(part, edits={(TRIM_HIGH_C, 85, GAIN_MID): [periods_times(factor)]})
    result = tester.trim(counter)
    assert (result.offset, result.gain) == (plain.offset, plain.gain)
    assert result.readings == plain.readings + 2
    rereads = counter.settings[14:16]
    assert (TRIM_HIGH_C, 85, GAIN_MID) in rereads


@pytest.mark.parametrize("code, factor", [(0, 1.04), (255, 0.96)])
def test_a_turn_at_either_end_of_the_grid_is_read_again(code, factor):
    part = make_part(100.2)
    counter = Counter(part, edits={(TRIM_HIGH_C, code, GAIN_MID): [periods_times(factor)]})
    assert tester.trim(counter).offset == 100
    assert counter.settings.count((TRIM_HIGH_C, code, GAIN_MID)) == 2


def test_a_ratio_that_turns_again_after_the_reread_rejects():
    counter = Counter(make_part(100.2), edits={(TRIM_HIGH_C, 85, GAIN_MID): [periods_times(1.03)] * 2})
    with pytest.raises(Rejected, match="still turns at codes .*85.* after one reread"):
        tester.trim(counter)
    assert counter.readings == 16


def test_a_turn_from_a_30_c_reading_rejects_after_the_reread():
    counter = Counter(make_part(100.2), edits={(TRIM_LOW_C, 170, GAIN_MID): [periods_times(0.97)]})
    with pytest.raises(Rejected, match="still turns"):
        tester.trim(counter)
    assert counter.temperatures == [TRIM_LOW_C, TRIM_HIGH_C]


def test_a_part_whose_ratio_folds_is_rejected():
    def ramp_current(temperature, code):
        fold = 0.24 * (85 - abs(np.asarray(code, float) - 85))
        return CHARGE / nominal_period(np.asarray(temperature, float) - fold + 10)

    counter = Counter(model.Part(ramp_current, tester.nominal_gain_ratios(), constant_charge))
    with pytest.raises(Rejected, match="turns"):
        tester.trim(counter)
    assert counter.readings <= tester.READING_LIMIT


def test_a_ratio_that_turns_at_many_steps_rejects_without_a_reread():
    edits = {(TRIM_HIGH_C, code, GAIN_MID): [periods_times(1.05)] for code in (42, 128, 213)}
    counter = Counter(make_part(100.2), edits=edits)
    with pytest.raises(Rejected, match="turns at codes"):
        tester.trim(counter)
    assert counter.readings == 14


@pytest.mark.parametrize("order", [1, -1])
def test_turning_points_in_either_direction(order):
    ratios = np.array([1.0, 1.1, 1.05, 1.3, 1.4, 1.5, 1.6])
    assert tester.turning_points(ratios[::order]) == ([1, 2] if order == 1 else [4, 5])
    assert tester.turning_points(np.array([1.0, 1.1, 1.1, 1.3, 1.4, 1.5, 1.6])[::order]) == ([1, 2] if order == 1 else [4, 5])
    assert tester.turning_points(np.linspace(1.0, 1.6, 7)[::order]) == []


def test_readings_at_30_c_first_then_110_c():
    counter = Counter(make_part(150.6, 1.2))
    tester.trim(counter)
    assert counter.temperatures == [TRIM_LOW_C, TRIM_HIGH_C]
    grid = [(TRIM_LOW_C, code, GAIN_MID) for code in tester.OFFSET_GRID]
    assert counter.settings[:7] == grid
    assert counter.settings[7:14] == [(TRIM_HIGH_C, code, GAIN_MID) for code in tester.OFFSET_GRID]
    assert all(temperature == TRIM_HIGH_C for temperature, _, _ in counter.settings[7:])


# gain search

@pytest.mark.parametrize("gain", [0.65, 1.5])
@pytest.mark.parametrize("ratios", ["nominal", "mismatch"])
def test_a_part_needing_far_from_nominal_gain_is_trimmed(gain, ratios):
    table = tester.nominal_gain_ratios() if ratios == "nominal" else mirror(11)
    part = make_part(100.2, gain, table)
    result = tester.trim(Counter(part))
    assert result.offset == 100
    best = best_gain(part, TRIM_HIGH_C, 100)
    error = model.error(part, [TRIM_LOW_C, TRIM_HIGH_C], result.offset, result.gain)
    ideal = model.error(part, [TRIM_LOW_C, TRIM_HIGH_C], 100, best)
    assert np.all(np.abs(error) <= np.abs(ideal) + 0.02)
    assert np.all(np.abs(error) <= 0.6 * step_c(part, TRIM_HIGH_C, 100, result.gain) + 0.02)
    assert result.readings <= tester.READING_LIMIT


def test_gain_codes_with_mismatch_and_carries_lie_within_half_a_step():
    random = np.random.default_rng(5)
    excess = []
    for seed in range(24):
        part = make_part(random.uniform(2, 253), random.uniform(0.63, 1.45), mirror(seed), direction=random.choice([1, -1]))
        result = tester.trim(Counter(part, seed=seed))
        error = abs(model.error(part, TRIM_HIGH_C, result.offset, result.gain))
        assert error <= 0.5 * step_c(part, TRIM_HIGH_C, result.offset, result.gain) + 2 * TICK * (TRIM_HIGH_C - T_0N)
        best = best_gain(part, TRIM_HIGH_C, result.offset)
        excess.append(error - abs(model.error(part, TRIM_HIGH_C, result.offset, best)))
        assert result.readings <= tester.READING_LIMIT
    assert max(excess) < 0.08


@pytest.mark.parametrize("gain", [0.99, 1.02])
def test_a_carry_far_short_of_binary_is_still_trimmed(gain):
    # GAIN11 at 10 cells puts codes 1536 to 2047 above the mid code, so the nominal weights
    # point two units away on either side of it
    weights = np.array(tester.GAIN_WEIGHTS)
    weights[11] = 10.0
    bits = (np.arange(GAIN_CODES)[:, None] >> np.arange(12)) & 1
    cells = tester.BASE_CELLS + bits @ weights
    part = make_part(128.0, gain, cells / cells[GAIN_MID])
    result = tester.trim(Counter(part))
    bound = 0.5 * step_c(part, TRIM_HIGH_C, 128, result.gain) + 2 * TICK * (TRIM_HIGH_C - T_0N)
    assert abs(model.error(part, TRIM_HIGH_C, 128, result.gain)) <= bound


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_the_nearer_of_two_codes_is_chosen_in_either_order(share):
    nominal = tester.nominal_gain_ratios()
    below, above = 2600, 2601
    gain = nominal[below] + share * (nominal[above] - nominal[below])
    result = tester.trim(Counter(make_part(128.0, gain)))
    assert result.gain == (below if share < 0.5 else above)


@pytest.mark.parametrize("gain", [0.55, 0.599, 1.53, 1.6])
def test_a_needed_gain_beyond_either_end_rejects(gain):
    counter = Counter(make_part(100.2, gain))
    with pytest.raises(Rejected, match="below what gain code 0" if gain < 1 else "above what gain code 4095"):
        tester.trim(counter)
    assert counter.readings <= tester.READING_LIMIT


@pytest.mark.parametrize("gain", [0.601, 1.525])
def test_a_needed_gain_just_inside_either_end_is_trimmed(gain):
    part = make_part(100.2, gain)
    result = tester.trim(Counter(part))
    assert abs(model.error(part, TRIM_HIGH_C, result.offset, result.gain)) < 0.1


# readings

def test_never_more_than_thirty_readings():
    random = np.random.default_rng(9)
    most = 0
    for seed in range(30):
        part = make_part(random.uniform(1, 254), random.uniform(0.61, 1.52), mirror(100 + seed),
                         direction=random.choice([1, -1]))
        edits = {(TRIM_HIGH_C, code, GAIN_MID): [periods_times(1.04)] for code in (0, 170)}
        for counter in (Counter(part, seed=seed), Counter(part, edits=edits, seed=seed)):
            try:
                result = tester.trim(counter)
            except Rejected as rejected:
                assert "gain code" in str(rejected)
            else:
                assert result.readings == counter.readings
            most = max(most, counter.readings)
    assert most <= tester.READING_LIMIT


def test_a_procedure_that_runs_out_of_readings_rejects():
    insertion = tester.Insertion(Counter(make_part()), limit=3)
    insertion.heat(TRIM_LOW_C)
    for code in range(3):
        insertion.read(code, GAIN_MID)
    with pytest.raises(Rejected, match="budget of 3 readings"):
        insertion.read(3, GAIN_MID)


SPAN = np.array([-40.0, TRIM_LOW_C, TRIM_HIGH_C, 125.0])


def count_error_moves(edit):
    """Largest growth of the worst reading error over the span, when one reading of a trim is edited."""
    moves = []
    random = np.random.default_rng(21)
    for seed in range(4):
        part = make_part(random.uniform(5, 250), random.uniform(0.65, 1.4), mirror(200 + seed),
                         direction=random.choice([1, -1]))
        plain = tester.trim(Counter(part, seed=seed))
        worst = np.max(np.abs(model.error(part, SPAN, plain.offset, plain.gain)))
        for temperature, offset, gain in set((r.temperature, r.offset, r.gain) for r in plain.log):
            result = tester.trim(Counter(part, edits={(temperature, offset, gain): [edit]}, seed=seed))
            moves.append(np.max(np.abs(model.error(part, SPAN, result.offset, result.gain))) - worst)
    return max(moves)


@pytest.mark.parametrize("ticks", [1, -1])
def test_a_count_one_tick_off_stays_inside_the_tester_share(ticks):
    # half the 0.1 C share, so that a tick's cost twice as large would show
    assert count_error_moves(shifted(ticks=ticks)) < 0.05


@pytest.mark.xfail(strict=True, reason="a count one period off cannot be told from a true one by its line, and at an "
                                       "offset grid point it moves the code by about 5 codes and the -40 C reading "
                                       "by up to 0.5 C, against the 0.1 C of the trim budget")
@pytest.mark.parametrize("periods", [1, -1])
def test_a_count_one_period_off_stays_inside_the_tester_share(periods):
    assert count_error_moves(shifted(periods=periods)) < 0.1


def test_period_jitter_of_a_few_ps_moves_the_trim_only_slightly():
    random = np.random.default_rng(33)
    for seed in range(6):
        part = make_part(random.uniform(5, 250), random.uniform(0.65, 1.4), mirror(300 + seed))
        errors = []
        for jitter in (0.0, 5e-12):
            result = tester.trim(Counter(part, seed=seed, period_jitter=jitter))
            errors.append(model.error(part, SPAN, result.offset, result.gain))
        assert np.max(np.abs(errors[1] - errors[0])) < 0.03


# one-point trim

@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_one_point_trim_puts_30_c_on_the_line(gain):
    part = make_part(OFFSET_MID, gain)
    result = tester.trim_one_point(Counter(part))
    assert result.offset == OFFSET_MID
    assert abs(model.error(part, TRIM_LOW_C, OFFSET_MID, result.gain)) <= 0.6 * step_c(part, TRIM_LOW_C, OFFSET_MID,
                                                                                         result.gain) + 0.01
    assert abs(model.error(part, TRIM_HIGH_C, OFFSET_MID, result.gain)) < 0.15
    assert result.readings <= 10


def test_one_point_trim_leaves_the_offset_error():
    part = make_part(100.0)
    result = tester.trim_one_point(Counter(part))
    assert abs(model.error(part, TRIM_LOW_C, OFFSET_MID, result.gain)) < 0.1
    # 28 codes of 0.24 C move the intercept by 6.72 C, which reads as 6.72 C x 80 / (30 C - T_0) at 110 C
    shift = 28 * 0.24
    assert model.error(part, TRIM_HIGH_C, OFFSET_MID, result.gain) == pytest.approx(shift * 80 / (30 - T_0N - shift),
                                                                                   abs=0.1)
