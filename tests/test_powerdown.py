import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import powerdown  # noqa: E402
from measure import chain_ratio  # noqa: E402

TIMES = np.arange(0, 100e-6, 10e-9)
RISE, FALL = 40e-6, 60e-6
FINAL = 2.0e-6
SUPPLY = np.full_like(TIMES, 1.8)


def output(sleep_tau=0.5e-6, wake_delay=1e-6, wake_tau=2e-6, overshoot=0.0, final=FINAL):
    """Settled current, an exponential fall after pd rises and a delayed rise after pd falls."""
    value = np.full_like(TIMES, final)
    asleep = (TIMES >= RISE) & (TIMES < FALL)
    value[asleep] = final * np.exp(-(TIMES[asleep] - RISE) / sleep_tau)
    waking = TIMES >= FALL
    since = np.clip(TIMES[waking] - FALL - wake_delay, 0, None)
    value[waking] = final * (1 - np.exp(-since / wake_tau)) * (1 + overshoot * np.exp(-since / wake_tau))
    return value


def active(falls=(FALL + 2e-6,), rises=(RISE,)):
    """Start-up node: low in operation, high from each rise to the next fall."""
    level = np.zeros_like(TIMES)
    for rise, fall in zip(rises, falls):
        level[(TIMES >= rise) & (TIMES < fall)] = 1.8
    return level


def table(*columns):
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))


def test_sleep_time_of_an_exponential_fall():
    slept = powerdown.sleep_time(list(TIMES), list(output()), FINAL, RISE, FALL)
    assert slept == pytest.approx(0.5e-6 * math.log(100), abs=2e-8)


def test_sleep_never_reached_is_none():
    slept = powerdown.sleep_time(list(TIMES), list(output(sleep_tau=50e-6)), FINAL, RISE, FALL)
    assert slept is None


def test_sleep_edges_outside_the_waveform_fail():
    with pytest.raises(ValueError):
        powerdown.sleep_time(list(TIMES), list(output()), FINAL, RISE, 200e-6)


def test_wake_settles_once():
    currents = output()
    result = powerdown.wake_figures(list(TIMES), list(SUPPLY), list(active()), list(currents), FINAL, FALL)
    assert result["wake_us"] == pytest.approx(1 + 2 * math.log(100), abs=0.05)
    assert result["wake_peak_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert result["wake_releases"] == 1


def test_wake_overshoot_and_second_release_are_seen():
    # a limit of 1.5 on the peak and of one release must fail this wake
    currents = output(overshoot=6.0)
    start = active(falls=(FALL + 2e-6, FALL + 6e-6), rises=(RISE, FALL + 4e-6))
    result = powerdown.wake_figures(list(TIMES), list(SUPPLY), list(start), list(currents), FINAL, FALL)
    assert result["wake_peak_ratio"] > 1.5
    assert result["wake_releases"] == 2


def test_wake_to_a_false_point_is_a_stall():
    currents = output(final=0.5e-6)
    result = powerdown.wake_figures(list(TIMES), list(SUPPLY), list(active()), list(currents), 0.5e-6, FALL)
    assert result["wake_us"] > powerdown.STALL_PENALTY_US


def write_run(directory, missing=None):
    log = []
    for case in powerdown.CODES:
        final = FINAL * chain_ratio(int(case))
        log += [f"final1_{case} = {final}", f"final2_{case} = {final}",
                f"rise_{case} = {RISE}", f"fall_{case} = {FALL}"]
        currents = output(final=final)
        (directory / f"pd_{case}.dat").write_text(table(TIMES, SUPPLY, active(), currents, currents))
    log += ["rise_ramp = 0", "fall_ramp = 1e-6"]
    ramp = output(final=FINAL)
    ramp[TIMES < 1e-6] = 0
    (directory / "pd_ramp.dat").write_text(table(TIMES, SUPPLY, active(falls=(8e-6,), rises=(0,)), ramp, ramp))
    (directory / "run.log").write_text("\n".join(log) + "\n")
    if missing:
        (directory / missing).unlink()


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", "powerdown.py")],
                          env=environment, capture_output=True, text=True)


def test_post_prints_every_figure(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names.count("wake_us") == 8
    assert names.count("sleep_us") == 6
    assert names.count("wake_releases") == 8


def test_post_fails_without_a_waveform(tmp_path):
    write_run(tmp_path, missing="pd_63.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pd_63.dat" in result.stderr
