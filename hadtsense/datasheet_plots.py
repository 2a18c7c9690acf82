"""Plots of the datasheet, drawn from what hadtsense.datasheet has read and checked."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from . import trim

SIZE = (7.0, 4.2)
DPI = 100
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
SPARE_COLOURS = ("tab:purple", "tab:orange", "tab:brown", "tab:olive")


def colour(corner, order):
    return COLOURS.get(corner, SPARE_COLOURS[order % len(SPARE_COLOURS)])


def save(figure, path):
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)

    # a palette of 128 colours keeps the many thin antialiased lines under 80 kB
    image.quantize(colors=128, dither=Image.Dither.NONE).save(path, optimize=True)


def every_sample(axes, curves, labels, name, scale=1.0):
    for order, (corner, runs) in enumerate(curves.items()):
        for run in runs:
            axes.plot(run["temperature_c"], run[name] * scale, color=colour(corner, order), linewidth=0.6, alpha=0.7)
        axes.plot([], [], color=colour(corner, order), linewidth=1.5, label=labels.get(corner, corner))


def frequency_temperature(curves, labels, path):
    figure, axes = plt.subplots(figsize=SIZE)
    every_sample(axes, curves, labels, "frequency_mid_hz", 1e-6)
    span = np.array([-40.0, 125.0])
    axes.plot(span, trim.nominal_frequency(span) * 1e-6, color="black", linestyle="--", linewidth=1.2,
              label="nominal line")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency at mid codes (MHz)")
    axes.set_xlim(span)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize="small")
    save(figure, path)


def trim_error(curves, labels, limit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    every_sample(axes, curves, labels, "error_trim2_c")
    for level in (-limit, limit):
        axes.axhline(level, color="black", linestyle="--", linewidth=1.0)
    axes.plot([], [], color="black", linestyle="--", linewidth=1.0, label=f"limit, \u00b1{limit:g} C")
    worst = max(float(np.max(np.abs(run["error_trim2_c"]))) for runs in curves.values() for run in runs)
    reach = 1.25 * max(limit, worst)
    axes.set_ylim(-reach, reach)
    axes.set_xlim(-40, 125)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after two-point trim (C)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), fontsize="small", ncol=2, frameon=False)
    save(figure, path)


def frequency_supply(frequencies, volts, labels, path):
    figure, axes = plt.subplots(figsize=SIZE)
    middle = list(volts).index(1.8)
    for order, (corner, values) in enumerate(frequencies.items()):
        change = (values / values[middle] - 1) * 100
        axes.plot(volts, change, color=colour(corner, order), marker="o", linewidth=1.2,
                  label=f"{labels.get(corner, corner)}, {values[middle] * 1e-6:.3f} MHz at 1.8 V")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xticks(volts)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("frequency change from 1.8 V (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path)
