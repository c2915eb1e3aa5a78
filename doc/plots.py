#!/usr/bin/env python3
"""Datasheet curves from a finished signoff run: python3 doc/plots.py [RUN_FOLDER]

Writes doc/iout_vs_temperature.png and doc/startup.png. Both are generated files."""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
from trim import TC_TEMPERATURES  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def held_currents(run, corner):
    path = os.path.join(run, "spec", "trim", corner, "trim_held.log")
    with open(path) as handle:
        values = [float(match) for match in re.findall(r"^current1 = (\S+)", handle.read(), re.M)]
    if len(values) != 1 + len(TC_TEMPERATURES) + 64:
        raise SystemExit(f"{path}: expected {1 + len(TC_TEMPERATURES) + 64} points, found {len(values)}")
    return values[1:1 + len(TC_TEMPERATURES)]


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "alfbiasref")

    # trimmed output current against temperature
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        axes.plot(TC_TEMPERATURES, np.array(held_currents(run, corner)) * 1e6, marker="o", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("iout1 after trim (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "iout_vs_temperature.png"))

    # power-up with a 1 us ramp to 1.62 V
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(run, "spec", "startup", f"{corner}_vdd_1.62", "startup.dat"))
        axes.plot(data[:, 0] * 1e6, data[:, 1] * 1e6, label=corner)
    axes.set_xlabel("time from ramp start (us)")
    axes.set_ylabel("iout1 (uA)")
    axes.set_ylim(-0.2, 8)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "startup.png"))


if __name__ == "__main__":
    main()
