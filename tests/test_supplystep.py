import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import supplystep  # noqa: E402

TIMES = np.arange(0, 42e-6, 2e-9)
UP, DOWN = 2e-6, 22e-6


def supply(rest=1.8, step=0.18):
    level = rest + step * np.clip((TIMES - UP) / 1e-9, 0, 1)
    return level - step * np.clip((TIMES - DOWN) / 1e-9, 0, 1)


def output(up_peak, up_tau, down_peak, down_tau, current=2e-6):
    """Settled current with a decaying deviation after each edge, peak as a fraction."""
    value = np.full_like(TIMES, current)
    after_up = (TIMES >= UP) & (TIMES < DOWN)
    after_down = TIMES >= DOWN
    value[after_up] *= 1 + up_peak * np.exp(-(TIMES[after_up] - UP) / up_tau)
    value[after_down] *= 1 + down_peak * np.exp(-(TIMES[after_down] - DOWN) / down_tau)
    return value


def table(*columns):
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))


def test_edges_found():
    rise, fall = supplystep.edges(list(TIMES), list(supply()))
    assert rise == pytest.approx(UP, abs=4e-9)
    assert fall == pytest.approx(DOWN, abs=4e-9)


def test_known_deviations():
    first = output(0.03, 0.5e-6, -0.02, 0.2e-6)
    second = output(-0.06, 1e-6, 0.012, 0.1e-6)
    result = supplystep.figures(table(TIMES, supply(), first, second))
    assert result["peak_pct"] == pytest.approx([3.0, 2.0, 6.0, 1.2], rel=0.02)
    expected = [0.5 * math.log(3), 0.2 * math.log(2), 1.0 * math.log(6), 0.1 * math.log(1.2)]
    assert result["settle_us"] == pytest.approx(expected, abs=0.01)


def test_quiet_output_settles_at_once():
    flat = output(0, 1e-6, 0, 1e-6)
    result = supplystep.figures(table(TIMES, supply(), flat, flat))
    assert result["peak_pct"] == pytest.approx([0, 0, 0, 0], abs=1e-6)
    assert result["settle_us"] == [0, 0, 0, 0]


def test_unsettled_output_reads_its_whole_window():
    # a 3 % ripple that never dies holds the output outside 1 % to the end of each window
    ripple = output(0, 1e-6, 0, 1e-6) * (1 + 0.03 * np.sign(np.sin(2 * np.pi * TIMES / 1e-6)))
    result = supplystep.figures(table(TIMES, supply(), ripple, ripple))
    assert min(result["settle_us"]) > 19


def test_no_step_fails():
    flat = output(0, 1e-6, 0, 1e-6)
    with pytest.raises(ValueError, match="no supply step"):
        supplystep.figures(table(TIMES, np.full_like(TIMES, 1.8), flat, flat))


def test_step_that_never_returns_fails():
    level = 1.8 + 0.18 * np.clip((TIMES - UP) / 1e-9, 0, 1)
    flat = output(0, 1e-6, 0, 1e-6)
    with pytest.raises(ValueError, match="falls back"):
        supplystep.figures(table(TIMES, level, flat, flat))


@pytest.mark.parametrize("text", ["", "0 1.8 2e-6\n1e-9 1.8 2e-6\n", "0 1.8 2e-6 x\n1e-9 1.8 2e-6 2e-6\n"])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        supplystep.figures(text)


def test_script_prints_four_values_each(tmp_path):
    first = output(0.03, 0.5e-6, -0.02, 0.2e-6)
    (tmp_path / "supplystep.dat").write_text(table(TIMES, supply(), first, first))
    completed = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "supplystep.py")],
                               env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert sum(line.startswith("peak_pct = ") for line in lines) == 4
    assert sum(line.startswith("settle_us = ") for line in lines) == 4


def test_script_without_data_fails(tmp_path):
    completed = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "supplystep.py")],
                               env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert completed.returncode == 1
    assert completed.stdout == ""
