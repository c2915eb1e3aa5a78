#!/usr/bin/env python3
"""Datasheet curves from a finished sign-off run: python3 doc/plots.py [RUN_FOLDER [OUTPUT_FOLDER]]

The PNGs in doc/ (iout_vs_temperature, startup, psr, loop_gain, supply_step) are generated files. `make plots` draws
them from build/signoff/alfbiasref, the folder that `signoff run signoff/alfbiasref.toml` leaves. Any
folder from `signoff sim signoff/alfbiasref.toml trim startup psr stb supplystep --corner tt,ss_cold,ff_hot
--samples 0 --out DIR` serves as well."""
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
from powerup import read_table  # noqa: E402
from supplystep import settled_value, windows  # noqa: E402
from trim import TC_TEMPERATURES  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
SIZE = (5.5, 3.6)
DPI = 110

# sweeps as the decks run them: (first Hz, last Hz, points)
PSR_SWEEP = (10.0, 1e9, 161)
LOOP_SWEEP = (10.0, 1e9, 321)
CODES = (41, 0, 63)
CODE_STYLES = {41: ("-", 1.2), 0: ("--", 0.7), 63: (":", 0.9)}

STARTUP_SUPPLY = 1.62
STARTUP_END = 60e-6
STARTUP_LIMIT_US = 20.0
STEP_WINDOW = (-0.5e-6, 5e-6)
STEP_LIMITS = (5.0, 1.0)
STARTUP_RUNS = (("", "pair as drawn", "-"), ("_pos", "pair skewed +3 mV", "--"), ("_neg", "pair skewed -3 mV", ":"))


def fail(message):
    raise SystemExit(f"plots: {message}")


def read_columns(path, columns):
    try:
        with open(path) as handle:
            text = handle.read()
        return [np.array(column) for column in read_table(text, columns, path)]
    except (OSError, ValueError) as error:
        fail(str(error))


def read_sweep(path, columns, sweep):
    first, last, points = sweep
    data = read_columns(path, columns)
    frequencies = data[0]
    if len(frequencies) != points:
        fail(f"{path}: expected {points} points, found {len(frequencies)}")
    if not (math.isclose(frequencies[0], first, rel_tol=1e-6) and math.isclose(frequencies[-1], last, rel_tol=1e-6)):
        fail(f"{path}: sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, expected {first:g} to {last:g}")
    return data


def held_currents(run, corner):
    path = os.path.join(run, "spec", "trim", corner, "trim_held.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(str(error))
    values = [float(match) for match in re.findall(r"^current1 = (\S+)", text, re.M)]
    expected = 1 + len(TC_TEMPERATURES) + 64
    if len(values) != expected:
        fail(f"{path}: expected {expected} points, found {len(values)}")
    return values[1:1 + len(TC_TEMPERATURES)]


def startup_run(run, corner, tag):
    folder = os.path.join(run, "spec", "startup", f"{corner}_vdd_{STARTUP_SUPPLY:g}")
    times, current = read_columns(os.path.join(folder, f"startup{tag}.dat"), 2)
    supply_times, supply, _ = read_columns(os.path.join(folder, f"active{tag}.dat"), 3)
    for path, series in ((f"startup{tag}.dat", times), (f"active{tag}.dat", supply_times)):
        if series[0] != 0 or not math.isclose(series[-1], STARTUP_END, rel_tol=1e-3) or len(series) < 100:
            fail(f"{folder}/{path}: expected 0 to {STARTUP_END * 1e6:g} us in at least 100 points, "
                 f"found {series[0] * 1e6:g} to {series[-1] * 1e6:g} us in {len(series)}")
    return times, current, supply_times, supply


def code_legend(axes):
    for code in CODES:
        style, width = CODE_STYLES[code]
        axes.plot([], [], style, color="black", linewidth=width, label=f"code {code}")


def plot_temperature(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        axes.plot(TC_TEMPERATURES, np.array(held_currents(run, corner)) * 1e6, marker="o",
                  color=COLORS[corner], label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("iout1 after trim (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    return figure, "iout_vs_temperature.png"


def plot_startup(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    supply_axes = axes.twinx()
    for corner in CORNERS:
        for tag, _, style in STARTUP_RUNS:
            times, current, supply_times, supply = startup_run(run, corner, tag)
            axes.plot(times * 1e6, current * 1e6, style, color=COLORS[corner], linewidth=1.2 if tag == "" else 0.9)
            if tag == "":
                supply_axes.plot(supply_times * 1e6, supply, color="0.6", linewidth=0.8)
    axes.axvline(STARTUP_LIMIT_US, color="tab:red", linewidth=0.8)

    # legend: corner colours, pair styles, supply and limit
    handles = [plt.Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="black", linestyle=style, linewidth=0.9, label=label)
                for _, label, style in STARTUP_RUNS]
    handles += [plt.Line2D([], [], color="0.6", linewidth=0.8, label="vdd (right axis)"),
                plt.Line2D([], [], color="tab:red", linewidth=0.8, label=f"{STARTUP_LIMIT_US:g} us limit")]
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="lower right")

    axes.set_title(f"power-up, 1 us ramp to {STARTUP_SUPPLY:g} V", fontsize=9)
    axes.set_xlabel("time from ramp start (us)")
    axes.set_ylabel("iout1 (uA)")
    supply_axes.set_ylabel("vdd (V)")
    supply_axes.set_ylim(-0.1, 2.0)
    axes.set_ylim(bottom=-0.2)
    axes.grid(True, alpha=0.3)
    return figure, "startup.png"


def plot_psr(run):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for code in CODES:
            frequencies, ratio = read_sweep(os.path.join(run, "spec", "psr", corner, f"psr_{code}.dat"), 2, PSR_SWEEP)
            style, width = CODE_STYLES[code]
            axes.loglog(frequencies, ratio, style, color=COLORS[corner], linewidth=width,
                        label=corner if code == CODES[0] else None)
    code_legend(axes)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(dI/I)/dVDD (1/V)")
    axes.set_title("supply sensitivity of iout1", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    return figure, "psr.png"


def plot_loop(run):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for code in CODES:
            frequencies, gain, phase, _ = read_sweep(os.path.join(run, "spec", "stb", corner, f"loop_{code}.dat"), 4,
                                                     LOOP_SWEEP)
            style, width = CODE_STYLES[code]
            gain_axes.semilogx(frequencies, gain, style, color=COLORS[corner], linewidth=width,
                               label=corner if code == CODES[0] else None)
            phase_axes.semilogx(frequencies, phase, style, color=COLORS[corner], linewidth=width)
    code_legend(gain_axes)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("error-loop gain at the vga/vg break", fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=7, ncol=2)
    return figure, "loop_gain.png"


def plot_supply_step(run):
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        times, supply, current, _ = read_columns(os.path.join(run, "spec", "supplystep", corner, "supplystep.dat"), 4)
        try:
            spans = windows(list(times), list(supply))
            settled = [settled_value(list(times), list(current), start, end) for start, end in spans]
        except ValueError as error:
            fail(f"{corner}: {error}")
        for axes, (start, _), level in zip(panels, spans, settled):
            shown = (times >= start + STEP_WINDOW[0]) & (times <= start + STEP_WINDOW[1])
            axes.plot((times[shown] - start) * 1e6, (current[shown] / level - 1) * 100, color=COLORS[corner],
                      linewidth=0.9, label=corner)
    for axes, title in zip(panels, ("supply up 0.18 V", "supply back down")):
        for limit in STEP_LIMITS:
            for sign in (1, -1):
                axes.axhline(sign * limit, color="black", linewidth=0.5, linestyle=":" if limit < 2 else "--")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("time after the edge (us)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("iout1 against settled (%)")
    panels[0].set_ylim(-6, 6)
    panels[0].legend(fontsize=7)
    return figure, "supply_step.png"


def main(arguments):
    run = arguments[0] if arguments else os.path.join("build", "signoff", "alfbiasref")
    folder = arguments[1] if len(arguments) > 1 else HERE

    # every input is read before the first file is replaced
    figures = [plot(run) for plot in (plot_temperature, plot_startup, plot_psr, plot_loop, plot_supply_step)]
    for figure, name in figures:
        figure.tight_layout()
        figure.savefig(os.path.join(folder, name))
        plt.close(figure)


if __name__ == "__main__":
    main(sys.argv[1:])
