"""Behavioural model of hadtsense: core current, gain mirror and oscillator, as block runs give them.

    I_osc(T, ofs, gain) = r(gain) I_ramp(T, ofs)
    f(T, ofs, gain)     = 1 / (Q(T) / I_osc + t_f)

I_ramp is the current into the ramp node and Q the charge per period, both at the mid gain code,
and r the gain ratio against the mid gain code. Q holds C_T V_REF and every delay beyond t_f.
Each is a function that the model bench fits to block runs of one corner, sample and supply.
"""

import numpy as np

from . import trim
from .constants import COUNTER_CLOCK, COUNTER_GATE, GAIN_CODES, GAIN_MID, OFFSET_CODES, T_FN


class Part:
    """One part at one supply."""

    def __init__(self, ramp_current, gain_ratios, charge, fixed_delay=T_FN):
        self.ramp_current = ramp_current
        self.gain_ratios = np.asarray(gain_ratios, float)
        self.charge = charge
        self.fixed_delay = fixed_delay
        if self.gain_ratios.shape != (GAIN_CODES,):
            raise ValueError(f"{self.gain_ratios.size} gain ratios against {GAIN_CODES} codes")

    def current(self, temperature, offset, gain):
        check_codes(offset, gain)
        return self.gain_ratios[gain] / self.gain_ratios[GAIN_MID] * self.ramp_current(temperature, offset)

    def frequency(self, temperature, offset, gain):
        current = self.current(temperature, offset, gain)
        return 1.0 / (self.charge(temperature) / current + self.fixed_delay)

    def continuous_frequency(self, temperature, offset, ratio):
        """Frequency at a fractional offset code and a gain ratio against the mid code, as if both were continuous."""
        current = ratio * self.ramp_current(temperature, offset)
        return 1.0 / (self.charge(temperature) / current + self.fixed_delay)


class TemperatureTable:
    """Values simulated at a few temperatures, and the polynomial through all of them in between.

    values holds one row for each temperature, a number or a row of numbers. Outside the simulated
    span the table refuses, and with nodes_only it gives the simulated rows alone."""

    def __init__(self, temperatures, values, nodes_only=False):
        temperatures = np.asarray(temperatures, float)
        values = np.asarray(values, float)
        if len(temperatures) < (1 if nodes_only else 2) or len(values) != len(temperatures):
            raise ValueError(f"{len(values)} rows for {len(temperatures)} temperatures")
        order = np.argsort(temperatures)
        self.temperatures, self.values = temperatures[order], values[order]
        self.nodes_only = nodes_only
        if np.any(np.diff(self.temperatures) <= 0) or not np.all(np.isfinite(self.values)):
            raise ValueError("temperatures that repeat, or values that are not finite")
        self.centre = (self.temperatures[-1] + self.temperatures[0]) / 2
        self.half = max((self.temperatures[-1] - self.temperatures[0]) / 2, 1.0)
        degree = len(self.temperatures) - 1
        self.coefficients = np.polynomial.polynomial.polyfit(self.scaled(self.temperatures), self.values, degree)

    def scaled(self, temperature):
        return (np.asarray(temperature, float) - self.centre) / self.half

    def __call__(self, temperature):
        temperature = np.asarray(temperature, float)
        if self.nodes_only:
            index = np.argmin(np.abs(temperature[..., None] - self.temperatures), axis=-1)
            if np.any(np.abs(self.temperatures[index] - temperature) > 1e-9):
                raise ValueError(f"only {', '.join(f'{value:g}' for value in self.temperatures)} C were simulated")
            return self.values[index]
        if np.any(temperature < self.temperatures[0] - 1e-9) or np.any(temperature > self.temperatures[-1] + 1e-9):
            raise ValueError(f"outside the simulated span of {self.temperatures[0]:g} to {self.temperatures[-1]:g} C")
        result = np.polynomial.polynomial.polyval(self.scaled(temperature), self.coefficients)
        # a row of values puts its own axis first, so move it last
        return np.moveaxis(result, 0, -1) if self.values.ndim > 1 else result


class RampTable:
    """I_ramp over temperature and every offset code, from a TemperatureTable of rows of codes.

    A fractional offset code lies on the straight line between its two neighbours. With extrapolate,
    a code beyond the range continues the line through the two codes at that end, for parts that
    are only analysed and never trimmed."""

    def __init__(self, temperatures, currents, nodes_only=False, extrapolate=False):
        self.table = TemperatureTable(temperatures, currents, nodes_only)
        self.extrapolate = extrapolate
        if self.table.values.shape[1:] != (OFFSET_CODES,):
            raise ValueError(f"rows of {self.table.values.shape[1:]} currents against {OFFSET_CODES} offset codes")
        if not np.all(self.table.values > 0):
            raise ValueError("a ramp current that is not positive")

    def __call__(self, temperature, offset):
        offset = float(offset)
        if not (0 <= offset <= OFFSET_CODES - 1 or self.extrapolate):
            raise ValueError(f"offset code {offset:g} outside 0 to {OFFSET_CODES - 1}")
        rows = self.table(temperature)
        low = min(max(int(np.floor(offset)), 0), OFFSET_CODES - 2)
        share = offset - low
        return (1 - share) * rows[..., low] + share * rows[..., low + 1]


def check_codes(offset, gain):
    """Pins take whole codes inside their ranges, and nothing else."""
    for name, code, count in (("offset", offset, OFFSET_CODES), ("gain", gain, GAIN_CODES)):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < count):
            raise ValueError(f"{name} code {code!r} is not a whole code from 0 to {count - 1}")


def error(part, temperatures, offset, gain):
    """Reading through the nominal line less the true temperature."""
    temperatures = np.asarray(temperatures, float)
    return trim.reading(part.frequency(temperatures, offset, gain)) - temperatures


class SimulatedPart:
    """A model part on the tester: codes on its pins, a temperature, and FOUT on a reciprocal counter.

    count() gives the counter's raw line, 'PERIODS TICKS'. The gate opens on an FOUT edge and closes
    on the first edge after COUNTER_GATE, and the clock's phase against FOUT is drawn from the seeded
    generator, as is the period jitter accumulated over the count."""

    def __init__(self, part, seed=1, period_jitter=0.0):
        self.part = part
        self.random = np.random.default_rng(seed)
        self.period_jitter = period_jitter
        self.offset, self.gain, self.temperature = None, None, None
        self.readings = 0

    def set_codes(self, offset, gain):
        check_codes(offset, gain)
        self.offset, self.gain = int(offset), int(gain)

    def set_temperature(self, temperature):
        self.temperature = float(temperature)

    def frequency(self):
        if self.offset is None or self.temperature is None:
            raise RuntimeError("count before codes and temperature are set")
        return float(self.part.frequency(self.temperature, self.offset, self.gain))

    def count(self):
        self.readings += 1
        frequency = self.frequency()
        periods = int(np.ceil(COUNTER_GATE * frequency))
        elapsed = periods / frequency + self.period_jitter * np.sqrt(periods) * self.random.standard_normal()
        ticks = int(np.floor(elapsed * COUNTER_CLOCK + self.random.uniform()))
        return f"{periods} {ticks}"
