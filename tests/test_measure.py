import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
import settle  # noqa: E402
import trim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def chain_law(code, scale=1.0, exponent=measure.CHAIN_EXPONENT):
    offset = measure.CHAIN_OFFSET
    return scale * 2.0e-6 * ((offset - measure.NOMINAL_CODE) / (offset - code)) ** exponent


# box temperature coefficient

def test_box_tc_linear():
    temperatures = np.linspace(-20, 110, 14)
    for slope in (100e-6, -100e-6):
        currents = 2e-6 * (1 + slope * (temperatures - 27))
        assert measure.box_tc_ppm(temperatures, currents) == pytest.approx(100, rel=0.01)


def test_box_tc_uses_extremes():
    assert measure.box_tc_ppm([0, 50, 100], [1.0, 1.01, 1.0]) == pytest.approx(0.01 / (1.01 / 3 + 2 / 3) / 100 * 1e6)


@pytest.mark.parametrize("temperatures, currents", [
    ([0, 100], [1.0]),
    ([0, 100], [1.0, float("nan")]),
    ([27, 27], [1.0, 1.1]),
    ([], []),
    ([0, 100], [1.0, "x"]),
])
def test_box_tc_rejects(temperatures, currents):
    with pytest.raises(ValueError):
        measure.box_tc_ppm(temperatures, currents)


# settle time

def test_settle_rising_exponential():
    tau, start = 2e-6, 5e-6
    times = np.arange(0, 40e-6, 1e-9)
    values = np.where(times < start, 0, 2e-6 * (1 - np.exp(-(times - start) / tau)))
    settled = measure.settle_time(times, values, 2e-6, start)
    assert settled == pytest.approx(tau * math.log(100), rel=0.02)


def test_settle_falling_from_above():
    tau, start = 1e-6, 3e-6
    times = np.arange(start, 30e-6, 1e-9)
    values = 2e-6 * (1 + 0.5 * np.exp(-(times - start) / tau))
    settled = measure.settle_time(times, values, 2e-6, start)
    assert settled == pytest.approx(tau * math.log(50), rel=0.02)


def test_settle_counts_late_excursion():
    times = np.arange(0, 10e-6, 0.1e-6)
    values = np.full_like(times, 2e-6)
    values[60] = 2.1e-6
    assert measure.settle_time(times, values, 2e-6, 0) == pytest.approx(6.05e-6, rel=0.01)


def test_settle_interpolates_coarse_samples():
    times = [0, 1, 2, 3, 4]
    values = [0, 0, 0.9, 0.995, 1.0]
    assert measure.settle_time(times, values, 1.0, 0) == pytest.approx(2 + 0.09 / 0.095)


def test_settle_already_there():
    times = np.arange(0, 10e-6, 0.1e-6)
    assert measure.settle_time(times, np.full_like(times, 2e-6), 2e-6, 1e-6) == 0


def test_settle_never():
    times = np.arange(0, 10e-6, 0.1e-6)
    assert measure.settle_time(times, np.full_like(times, 1.5e-6), 2e-6, 0) is None
    values = np.full_like(times, 2e-6)
    values[-1] = 2.05e-6
    assert measure.settle_time(times, values, 2e-6, 0) is None


@pytest.mark.parametrize("times, values, final, start", [
    ([0, 1, 2], [1, 1], 1, 0),
    ([0, 2, 1], [1, 1, 1], 1, 0),
    ([0, 1, 2], [1, float("inf"), 1], 1, 0),
    ([0, 1, 2], [1, 1, 1], 0, 0),
    ([0, 1, 2], [1, 1, 1], 1, 3),
])
def test_settle_rejects(times, values, final, start):
    with pytest.raises(ValueError):
        measure.settle_time(times, values, final, start)


# trim figures

def test_trim_figures_chain_law():
    figures = measure.trim_figures({code: 2e-6 * (98 / (138 - code)) ** 1.03 for code in range(64)}, nominal=40)
    assert figures["range_up_pct"] == pytest.approx(((98 / 75) ** 1.03 - 1) * 100, rel=1e-9)
    assert figures["range_down_pct"] == pytest.approx((1 - (98 / 138) ** 1.03) * 100, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(((76 / 75) ** 1.03 - 1) * 100, rel=1e-9)
    assert figures["monotonic"] is True


@pytest.mark.parametrize("code", [5, 60])
def test_trim_step_found_anywhere(code):
    table = {index: 1.0 + 0.01 * index for index in range(64)}
    for index in range(code + 1, 64):
        table[index] += 0.05
    figures = measure.trim_figures(table)
    assert figures["step_max_pct"] == pytest.approx(0.06 / (1.0 + 0.01 * code) * 100)
    assert figures["monotonic"] is True


def test_trim_step_downward():
    table = {index: 1.0 + 0.01 * index - (0.1 if index > 20 else 0) for index in range(64)}
    figures = measure.trim_figures(table)
    assert figures["monotonic"] is False
    assert figures["step_max_pct"] == pytest.approx(0.09 / 1.2 * 100)


@pytest.mark.parametrize("table", [
    {code: 1.0 + code for code in range(64) if code != 17},
    {code: 1.0 + code for code in range(30)},
    {**{code: 1.0 + code for code in range(64)}, 3: float("nan")},
    {**{code: 1.0 + code for code in range(64)}, 0: 0.0},
    [1.0 + code for code in range(64)],
])
def test_trim_rejects(table):
    with pytest.raises(ValueError):
        measure.trim_figures(table)


# code choice

@pytest.mark.parametrize("answer", [12, 45, 58])
def test_magnitude_estimate_exact_on_law(answer):
    scale = 2e-6 / chain_law(answer)
    assert measure.magnitude_estimate(chain_law(measure.NOMINAL_CODE, scale)) == answer


def test_magnitude_estimate_clamps():
    assert measure.magnitude_estimate(0.5e-6) == 63
    assert measure.magnitude_estimate(5e-6) == 0


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), None])
def test_magnitude_estimate_rejects(current):
    with pytest.raises(ValueError):
        measure.magnitude_estimate(current)


def test_chord_sign():
    assert measure.chord_ppm(2e-6, 2e-6 * (1 + 58e-4)) == pytest.approx(100)
    assert measure.chord_ppm(2e-6, 2e-6 * (1 - 58e-4)) == pytest.approx(-100)


def test_pick_bank_both_orders():
    assert measure.pick_bank({0: -5.0, 1: 10.0}) == 0
    assert measure.pick_bank({0: 10.0, 1: -5.0}) == 1
    assert measure.pick_bank({0: 120.0, 1: 30.0, 2: -20.0, 3: -90.0}) == 2
    assert measure.pick_bank({0: 120.0, 1: 30.0, 2: -20.0, 3: -90.0}, target=25) == 1


def test_pick_nearest_both_orders():
    assert measure.pick_nearest({44: 1.97e-6, 45: 2.02e-6}) == 45
    assert measure.pick_nearest({44: 1.99e-6, 45: 2.04e-6}) == 44


@pytest.mark.parametrize("function, argument", [
    (measure.pick_bank, {}),
    (measure.pick_bank, {0: float("nan"), 1: 3.0}),
    (measure.pick_nearest, {"44": 2e-6}),
    (measure.pick_nearest, [2e-6]),
])
def test_pick_rejects(function, argument):
    with pytest.raises(ValueError):
        function(argument)


# trim search on a synthetic reference

# the law's exponent differs from the search's own so the final pick must move off the estimate
LAW_EXPONENT = 1.25
NOMINAL_UNITS = measure.CHAIN_OFFSET - measure.NOMINAL_CODE
TOP_UNITS = measure.CHAIN_OFFSET - 63
SLOPES = {0: 150.0, 1: 75.0, 2: -15.0, 3: -95.0}
GAINS = {0: 1.00, 1: 0.97, 2: 0.94, 3: 0.91}


def synthetic_current(bank, code, temp, supply):
    slope = SLOPES[bank] + 88 * math.log(NOMINAL_UNITS / (measure.CHAIN_OFFSET - code))
    shift = temp - 27
    return (0.95 * GAINS[bank] * chain_law(code, exponent=LAW_EXPONENT) * (1 + slope * 1e-6 * shift - 0.3e-6 * shift ** 2)
            * (1 + 0.004 * (supply - 1.8)))


def synthetic_bench(name, title, points):
    return [(synthetic_current(*point), 1.001 * synthetic_current(*point)) for point in points]


def test_search_on_synthetic_law():
    figures = trim.search(synthetic_bench, 1.62)
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)

    def nearest_code(bank):
        return min(range(64), key=lambda code: abs(synthetic_current(bank, code, 27, 1.8) - 2e-6))

    def chord(bank):
        code = nearest_code(bank)
        return abs(synthetic_current(bank, code, 85, 1.8) / synthetic_current(bank, code, 27, 1.8) - 1)

    best = min(range(4), key=chord)
    assert best == 2
    estimate = measure.magnitude_estimate(synthetic_current(best, measure.NOMINAL_CODE, 27, 1.8))
    assert estimate != nearest_code(best)
    assert values["bank_code"] == [best]
    assert values["mag_code"] == [nearest_code(best)]
    held = synthetic_current(best, nearest_code(best), 27, 1.62) * 1e6
    assert values["iout_ua"] == [pytest.approx(held), pytest.approx(1.001 * held)]
    assert values["step_max_pct"][0] == pytest.approx((((TOP_UNITS + 1) / TOP_UNITS) ** LAW_EXPONENT - 1) * 100, rel=1e-3)
    span = [synthetic_current(best, nearest_code(best), temp, 1.62) for temp in trim.TC_TEMPERATURES]
    assert values["tc_ppm"] == [pytest.approx(measure.box_tc_ppm(trim.TC_TEMPERATURES, span))]
    assert values["range_up_pct"] == [pytest.approx(((NOMINAL_UNITS / TOP_UNITS) ** LAW_EXPONENT - 1) * 100)]
    assert [name for name, _ in figures[:4]] == [f"chord_ppm_bank{bank}" for bank in range(4)]
    assert values["chord_ppm_bank0"][0] > 0 > values["chord_ppm_bank3"][0]


@pytest.mark.parametrize("target, bank", [(-90.0, 3), (60.0, 1)])
def test_search_follows_chord_target(target, bank):
    values = dict(trim.search(synthetic_bench, 1.8, chord_target=target))
    assert values["bank_code"] == bank


# start-up post script

def read_case(name):
    with open(os.path.join(CASES, "startup_rc", name)) as handle:
        return handle.read()


def test_settle_case_from_ngspice():
    # 2 us rc behind a 1 us ramp enters the 1 % band at 1 us + 2 us ln(200 (1 - exp(-0.5)))
    settle_us, stalled = settle.evaluate(read_case("run.log") + "mag_code = 41\n", read_case("startup.dat"))
    assert stalled == 0
    assert settle_us == pytest.approx(1 + 2 * math.log(200 * (1 - math.exp(-0.5))), rel=0.005)


def test_settle_stall():
    log = "i_final_op = 2e-06\nmag_code = 41\nt_start = 1e-06\n"
    data = "\n".join(f"{time * 1e-6:.6e} {1.5e-6:.6e}" for time in range(0, 31))
    assert settle.evaluate(log, data) == (pytest.approx(1029.0), 1)


def test_settle_dead_final_current():
    log = "i_final_op = 1e-12\nmag_code = 41\nt_start = 0\n"
    data = "\n".join(f"{time * 1e-6:.6e} 1e-12" for time in range(0, 11))
    assert settle.evaluate(log, data) == (pytest.approx(1010.0), 1)


@pytest.mark.parametrize("log, data", [
    ("mag_code = 41\nt_start = 0\n", "0 1e-6\n1e-6 1e-6\n"),
    ("i_final_op = 1e-6\ni_final_op = 1e-6\nmag_code = 41\nt_start = 0\n", "0 1e-6\n1e-6 1e-6\n"),
    ("i_final_op = abc\nmag_code = 41\nt_start = 0\n", "0 1e-6\n1e-6 1e-6\n"),
    ("i_final_op = 1e-6\nmag_code = 41\nt_start = 0\n", "0 1e-6\n1e-6 1e-6 3\n"),
    ("i_final_op = 1e-6\nmag_code = 41\nt_start = 0\n", "time iout\n0 1e-6\n1e-6 x\n2e-6 1e-6\n"),
    ("i_final_op = 1e-6\nmag_code = 41\nt_start = 0\n", "time iout\n"),
    ("i_final_op = 1e-6\nmag_code = 41\nt_start = 5e-6\n", "0 1e-6\n1e-6 1e-6\n"),
])
def test_settle_parse_rejects(log, data):
    with pytest.raises(ValueError):
        settle.evaluate(log, data)


def run_settle(directory, *tags):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", "settle.py"), *tags],
                          env=environment, capture_output=True, text=True)


# the start-up acts from 0.5 us and releases once at 5 us
ACTIVE = "\n".join(f"{time * 1e-7:.6e} 1.8 {1.8 if 5 <= time < 50 else 0.0}" for time in range(0, 201))


def test_settle_script_exit(tmp_path):
    (tmp_path / "run.log").write_text(read_case("run.log") + "mag_code = 41\nt_watch = 0\n")
    (tmp_path / "active.dat").write_text(ACTIVE)
    assert run_settle(tmp_path).returncode != 0

    (tmp_path / "startup.dat").write_text(read_case("startup.dat"))
    completed = run_settle(tmp_path)
    assert completed.returncode == 0
    assert "stalled = 0" in completed.stdout.splitlines()

    (tmp_path / "startup.dat").write_text("0 1e-6\n1e-6 garbage\n")
    assert run_settle(tmp_path).returncode != 0


def test_settle_script_tags(tmp_path):
    # the skewed runs: a stalled one must be reported even when the plain run settles
    log = read_case("run.log") + "mag_code = 41\ni_final_op_pos = 2e-06\nt_watch = 0\n"
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "startup.dat").write_text(read_case("startup.dat"))
    (tmp_path / "active.dat").write_text(ACTIVE)
    (tmp_path / "active_pos.dat").write_text(ACTIVE)
    assert run_settle(tmp_path, "pos").returncode != 0

    stalled = "\n".join(f"{time * 1e-6:.6e} {1.5e-6:.6e}" for time in range(0, 31))
    (tmp_path / "startup_pos.dat").write_text(stalled)
    completed = run_settle(tmp_path, "pos")
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert lines.count("stalled = 0") == 1 and lines.count("stalled = 1") == 1
    assert len([line for line in lines if line.startswith("settle_us = ")]) == 2

    assert run_settle(tmp_path, "neg").returncode != 0
