import numpy as np


def relaxation(frequency, stop, step=1e-9, vdd=1.8, width=10e-9):
    """Ramp, output and switch gate of a relaxation oscillator, one pulse a period."""
    time = np.arange(0, stop, step)
    period = 1 / frequency
    phase = time % period
    ramp = np.where(phase < period - width, 0.61 * phase / (period - width), 0.0)
    pulse = np.where(phase >= period - width, vdd, 0.0)
    return time, ramp, pulse
