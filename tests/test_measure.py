import math

import numpy as np
import pytest

from hadtsense import measure
from hadtsense.measure import MeasureError


def pulse_train(edges, width, stop, step=1e-9, high=1.8):
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for edge in edges:
        values[(time >= edge) & (time < edge + width)] = high
    return time, values


# crossings and frequency

def test_frequency_of_a_sine():
    time = np.linspace(0, 20e-6, 20001)
    values = 0.9 + 0.9 * np.sin(2 * math.pi * 1.0e6 * time)
    assert measure.frequency(time, values) == pytest.approx(1.0e6, rel=1e-4)


def test_frequency_of_a_pulse_train_is_not_half_or_double():
    time, values = pulse_train(np.arange(0.5e-6, 14e-6, 1.25e-6), 50e-9, 15e-6)
    assert measure.frequency(time, values) == pytest.approx(0.8e6, rel=1e-3)


def test_settled_frequency_leaves_out_a_start_glitch():
    # three pulses within 25 ns of the start, as a latch released from its balance point gave, then 1.94 us periods
    edges = [16e-9, 21e-9, 25e-9] + [1.96e-6 + 1.94e-6 * index for index in range(4)]
    time, values = pulse_train(edges, 2e-9, 8e-6, step=0.5e-9)
    assert measure.settled_frequency(time, values, 3) == pytest.approx(1 / 1.94e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, values, 5)
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, values, 7)


def test_settled_frequency_refuses_periods_that_still_change():
    for edges in ([0.5e-6, 1.5e-6, 2.5e-6, 3.52e-6], [0.5e-6, 1.52e-6, 2.52e-6, 3.52e-6]):
        time, values = pulse_train(edges, 20e-9, 4e-6)
        with pytest.raises(MeasureError):
            measure.settled_frequency(time, values, 3)
    time, values = pulse_train([0.5e-6, 1.5e-6, 2.5e-6, 3.505e-6], 20e-9, 4e-6)
    assert measure.settled_frequency(time, values, 3) == pytest.approx(3 / 3.005e-6, rel=1e-3)


def test_a_runt_pulse_between_periods_fails():
    starts = list(np.arange(0.5e-6, 14e-6, 1.25e-6))
    time, values = pulse_train(starts, 50e-9, 15e-6)
    runt = (time >= 8.2e-6) & (time < 8.202e-6)
    values[runt] = 1.0
    with pytest.raises(MeasureError):
        measure.frequency(time, values)


def test_rise_and_fall_are_not_swapped():
    time, values = pulse_train([1e-6], 200e-9, 2e-6)
    assert measure.crossings(time, values, 0.9, "rise")[0] == pytest.approx(1e-6, abs=2e-9)
    assert measure.crossings(time, values, 0.9, "fall")[0] == pytest.approx(1.2e-6, abs=2e-9)


def test_too_few_edges_fail():
    time, values = pulse_train([1e-6, 2e-6], 50e-9, 3e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, values)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.ones_like(time))


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# nonlinearity

def test_straight_current_has_no_bow():
    temperature = np.arange(-40, 126, 5.0)
    assert measure.nonlinearity_c(temperature, 3e-6 + 2e-8 * temperature) < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_parabolic_bow_in_degrees(sign):
    temperature = np.linspace(-40, 125, 3301)
    middle, half = 42.5, 82.5
    slope, bow = 2e-8, sign * 1e-12
    current = 3e-6 + slope * temperature + bow * (temperature - middle) ** 2
    # about a least-squares line, x^2 on [-h, h] leaves its largest residual 2 h^2 / 3 at the ends
    expected = 2 * half**2 / 3 * 1e-12 / slope
    assert measure.nonlinearity_c(temperature, current) == pytest.approx(expected, rel=0.01)


def test_falling_current_fails():
    temperature = np.arange(-40, 126, 5.0)
    with pytest.raises(MeasureError):
        measure.nonlinearity_c(temperature, 3e-6 - 2e-8 * temperature)


# overshoot

def second_order_step(zeta, rising=True):
    time = np.linspace(0, 60e-6, 60001)
    omega = 2 * math.pi * 200e3
    after = np.clip(time - 20e-6, 0, None)
    root = math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * omega * after) * (np.cos(omega * root * after) + zeta / root * np.sin(omega * root * after))
    change = 0.3e-6 if rising else -0.3e-6
    return time, 3e-6 + change * response


@pytest.mark.parametrize("rising", [True, False])
def test_overshoot_of_a_second_order_step(rising):
    time, current = second_order_step(0.5, rising)
    expected = 100 * math.exp(-0.5 * math.pi / math.sqrt(1 - 0.25))
    assert measure.overshoot_pct(time, current, 20e-6) == pytest.approx(expected, rel=0.01)


def test_overdamped_step_has_no_overshoot():
    time = np.linspace(0, 60e-6, 6001)
    current = 3e-6 + 0.3e-6 * (time > 20e-6) * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / 1e-6))
    assert measure.overshoot_pct(time, current, 20e-6) == pytest.approx(0, abs=1e-6)


def test_step_that_moves_nothing_fails():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.full_like(time, 3e-6), 20e-6)


# start-up of the core

def test_startup_error_of_an_exponential():
    time = np.linspace(0, 80e-6, 8001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    current = 3e-6 * (1 - 0.5 * np.exp(-np.clip(time - 10e-6, 0, None) / 5e-6))
    expected = 50 * math.exp(-2)
    assert measure.startup_error_pct(time, supply, current) == pytest.approx(expected, rel=0.01)


def test_supply_that_never_rises_fails():
    time = np.linspace(0, 80e-6, 801)
    with pytest.raises(MeasureError):
        measure.startup_error_pct(time, np.zeros_like(time), np.ones_like(time))


# start-up of the oscillator

def settling_train(slow_until):
    edges, edge = [], 11e-6
    while edge < 100e-6:
        edges.append(edge)
        edge += 1.5e-6 if edge < slow_until else 1e-6
    time, output = pulse_train(edges, 50e-9, 100e-6, step=2e-9)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    return time, supply, output, np.array(edges)


@pytest.mark.parametrize("slow_until", [20e-6, 40e-6])
def test_settle_time_follows_the_last_long_period(slow_until):
    time, supply, output, edges = settling_train(slow_until)
    last_slow = edges[edges < slow_until][-1]
    expected = last_slow + 1.5e-6 - 10e-6
    assert measure.settle_time(time, supply, output) == pytest.approx(expected, abs=5e-9)


def test_settle_time_passes_a_lone_short_period():
    # one period 1.4 % short among the last five, as a 10 ns time step gives at 125 C
    period = 0.7e-6
    edges = 10.5e-6 + np.arange(60) * period
    edges[-3:] -= 10e-9
    time, output = pulse_train(edges, 50e-9, edges[-1] + 0.5e-6, step=2e-9)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    assert measure.settle_time(time, supply, output) == pytest.approx(0.5e-6, abs=5e-9)


def test_settle_time_of_a_dead_oscillator_fails():
    time = np.linspace(0, 100e-6, 10001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    with pytest.raises(MeasureError):
        measure.settle_time(time, supply, np.zeros_like(time))


def test_settle_time_of_a_drifting_oscillator_fails():
    edges = 11e-6 + np.cumsum(np.linspace(1e-6, 2e-6, 50))
    time, output = pulse_train(edges[edges < 100e-6], 50e-9, 100e-6, step=2e-9)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    with pytest.raises(MeasureError):
        measure.settle_time(time, supply, output)


# swing margins

def comparator_waveforms(tails, thresholds, troughs, vdd=1.8, period=1e-6):
    """An OTA output ramping up once a period, its tail node and the inverter output after it."""
    time = np.arange(0, period * (len(tails) + 1), 1e-10)
    ota, tail, trip = np.zeros_like(time), np.zeros_like(time), np.full_like(time, vdd)
    for index, (top, threshold, trough) in enumerate(zip(tails, thresholds, troughs)):
        start = (index + 0.5) * period
        # after each firing the output falls to the trough of the next period
        inside = (time >= start - period + 100e-9) & (time < start + 100e-9)
        ota[inside] = trough
        tail[inside] = top
        rise = (time >= start) & (time < start + 100e-9)
        ota[rise] = trough + (top - trough) * (time[rise] - start) / 100e-9
        crossing = start + (threshold - trough) / (top - trough) * 100e-9
        trip[(time >= crossing) & (time < start + 150e-9)] = 0
    return time, ota, tail, trip, vdd


@pytest.mark.parametrize("order", [1, -1])
def test_swing_margins_take_the_worst_period(order):
    tails = [0.95, 0.95, 0.9, 0.85, 0.92, 0.9][::order]
    thresholds = [0.5, 0.5, 0.5, 0.55, 0.5, 0.52][::order]
    troughs = [0.1, 0.1, 0.05, 0.2, 0.1, 0.1][::order]
    time, ota, tail, trip, vdd = comparator_waveforms(tails, thresholds, troughs)
    above, below = measure.swing_margins(time, ota, tail, trip, vdd, skip=0)
    used = slice(1, 6)
    assert above == pytest.approx(min(np.subtract(tails[used], thresholds[used])), abs=2e-3)
    assert below == pytest.approx(min(np.subtract(thresholds[used], troughs[used])), abs=2e-3)


def test_swing_margins_without_transitions_fail():
    time = np.linspace(0, 5e-6, 5001)
    flat = np.full_like(time, 0.5)
    with pytest.raises(MeasureError):
        measure.swing_margins(time, flat, flat + 0.4, np.full_like(time, 1.8), 1.8)


# delay between edges

def test_delay_from_fall_to_rise():
    time = np.arange(0, 10e-6, 1e-10)
    first = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    second = np.where(((time - 3e-9) % 1e-6) >= 0.5e-6, 1.8, 0.0)
    assert measure.delay(time, first, second, 0.9, 0.9, "fall", "rise") == pytest.approx(3e-9, abs=2e-10)
    assert measure.delay(time, first, second, 0.9, 0.9, "rise", "fall") == pytest.approx(3e-9, abs=2e-10)


# wrdata files

def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(fout)\n 0 0\n 1e-9 0.5\n 2e-9 1.8\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "v(fout)"]
    assert table["v(fout)"][2] == 1.8


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", " time v(fout)\n", " time v(fout)\n 0 0\n 1e-9 x\n 2e-9 1\n",
                                  " time v(fout)\n 0 0 0\n 1 1 1\n 2 2 2\n", " time v(fout)\n 0 nan\n 1 1\n 2 2\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


# pulses a ramp cycle

def sawtooth(cycles=6, period=1e-6, step=1e-10, vref=0.6, vdd=1.8, width=12e-9):
    """A ramp reset at each crossing of vref, with one output pulse a crossing."""
    time = np.arange(0, period * cycles, step)
    phase = time % period
    ramp = vref * phase / (period - width) * 1.001
    ramp[phase >= period - width] = 0.0
    crossing = period - width - 0.001 * (period - width)
    pulse = np.where((phase >= crossing + 1e-9) & (phase < crossing + 1e-9 + width * 0.8), vdd, 0.0)
    return time, ramp, pulse, vdd


def test_clean_pulses_have_no_errors():
    time, ramp, pulse, vdd = sawtooth()
    assert measure.pulse_errors(time, ramp, 0.6, [pulse, pulse.copy()], vdd) == 0


def test_runt_after_a_full_pulse_counts_once():
    time, ramp, pulse, vdd = sawtooth()
    runt = (time > 3e-6 - 8e-9 + 16e-9) & (time < 3e-6 - 8e-9 + 18e-9)
    pulse[runt] = 0.97
    assert measure.pulse_errors(time, ramp, 0.6, [pulse], vdd) == 1
    # a dip that a counter cannot see stays uncounted
    pulse[runt] = 0.3
    assert measure.pulse_errors(time, ramp, 0.6, [pulse], vdd) == 0


def test_partial_discharge_with_two_pulses_counts_once():
    time, ramp, pulse, vdd = sawtooth()
    # in the third cycle a partial pulse pulls the ramp back to 0.55 V, and the full pulse follows
    # 16 ns later, when the ramp has charged to the reference again
    index = np.nonzero((time > 2.5e-6) & (ramp > 0.6))[0][0]
    ramp[index:index + 160] = np.linspace(0.55, 0.6, 160)
    pulse[index:index + 300] = 0.0
    pulse[index:index + 20] = 1.2
    pulse[index + 170:index + 250] = vdd
    assert measure.pulse_errors(time, ramp, 0.6, [pulse], vdd) == 1


def test_missing_and_doubled_pulses_add():
    time, ramp, pulse, vdd = sawtooth()
    second = pulse.copy()
    second[(time > 2e-6) & (time < 3e-6)] = 0.0
    third = pulse.copy()
    third[(time > 4.05e-6) & (time < 4.052e-6)] = vdd
    assert measure.pulse_errors(time, ramp, 0.6, [pulse, second], vdd) == 1
    assert measure.pulse_errors(time, ramp, 0.6, [second, third], vdd) == 2


def test_pulses_without_ramp_cycles_fail():
    time, ramp, pulse, vdd = sawtooth()
    with pytest.raises(MeasureError):
        measure.pulse_errors(time, np.zeros_like(ramp), 0.6, [pulse], vdd)


def test_delay_pairs_the_nearest_edge_on_either_side():
    time = np.arange(0, 10e-6, 1e-10)
    first = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    # the second waveform leads by 2 ns in one period and lags by 3 ns in the others
    lag = np.where((time > 4.2e-6) & (time < 5.2e-6), -2e-9, 3e-9)
    second = np.where(((time - lag) % 1e-6) >= 0.5e-6, 1.8, 0.0)
    expected = (6 * 3e-9 - 2e-9) / 7
    assert measure.delay(time, first, second, 0.9, 0.9, "fall", "rise") == pytest.approx(expected, abs=2e-10)
