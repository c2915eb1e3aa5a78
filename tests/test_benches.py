import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import loop  # noqa: E402
import modelcheck  # noqa: E402
import powerup  # noqa: E402
import settle  # noqa: E402


def table(*columns):
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))


def bursts(times, starts, width=0.3e-6, supply=1.8):
    """Active node high while each burst lasts, low otherwise."""
    return np.where(np.any([(times >= start) & (times < start + width) for start in starts], axis=0), supply, 0.0)


TIMES = np.arange(0, 60e-6, 20e-9)
RAMP = np.minimum(TIMES / 1e-6, 1.0) * 1.62


# final current window

@pytest.mark.parametrize("level", [0.6e-6, 1.0e-6, 1.38e-6, 2.7e-6])
def test_settle_plateau_outside_window_stalls(level):
    log = f"i_final_op = {level:e}\nmag_code = 41\nt_start = 0\n"
    data = table(TIMES, np.full_like(TIMES, level))
    settle_us, stalled = settle.evaluate(log, data)
    assert stalled == 1
    assert settle_us > 1000


@pytest.mark.parametrize("level", [1.45e-6, 2.55e-6])
def test_settle_inside_window(level):
    log = f"i_final_op = {level:e}\nmag_code = 41\nt_start = 0\n"
    data = table(TIMES, level * (1 - np.exp(-TIMES / 2e-6)))
    settle_us, stalled = settle.evaluate(log, data)
    assert stalled == 0
    assert settle_us == pytest.approx(2 * math.log(100), rel=0.01)


# code 0 runs near 0.69 and code 63 near 1.31 times code 41's current, so the window moves with them
@pytest.mark.parametrize("level, inside, outside", [(1.25e-6, 0, 41), (3.0e-6, 63, 41), (1.9e-6, 41, 0)])
def test_settle_window_follows_code(level, inside, outside):
    data = table(TIMES, level * (1 - np.exp(-TIMES / 2e-6)))
    settle_us, stalled = settle.evaluate(f"i_final_op = {level:e}\nmag_code = {inside}\nt_start = 0\n", data)
    assert stalled == 0
    assert settle_us == pytest.approx(2 * math.log(100), rel=0.01)
    settle_us, stalled = settle.evaluate(f"i_final_op = {level:e}\nmag_code = {outside}\nt_start = 0\n", data)
    assert stalled == 1
    assert settle_us > 1000


@pytest.mark.parametrize("code", ["", "mag_code = 41.5\n", "mag_code = 64\n", "mag_code = -1\n",
                                  "mag_code = x41\n", "mag_code = 41\nmag_code = 41\n"])
def test_settle_rejects_code(code):
    data = table(TIMES, 2e-6 * (1 - np.exp(-TIMES / 2e-6)))
    with pytest.raises(ValueError):
        settle.evaluate(f"i_final_op = 2e-06\n{code}t_start = 0\n", data)


# peak ratio

def test_peak_ratio_known():
    assert powerup.peak_ratio([0.0, 3e-6, 2e-6], 2e-6) == pytest.approx(1.5)
    assert powerup.peak_ratio([0.0, 2e-6, 6e-6, 2e-6], 2e-6) == pytest.approx(3.0)


def test_peak_ratio_any_order():
    assert powerup.peak_ratio([4e-6, 1e-6, 2e-6], 2e-6) == pytest.approx(2.0)
    assert powerup.peak_ratio([1e-6, 2e-6, 4e-6], 2e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("currents, final", [([], 2e-6), ([1e-6], 0.0), ([1e-6], -2e-6)])
def test_peak_ratio_rejects(currents, final):
    with pytest.raises(ValueError):
        powerup.peak_ratio(currents, final)


# start-up releases

@pytest.mark.parametrize("starts, count", [([2e-6], 1), ([2e-6, 5e-6], 2), ([2e-6, 4e-6, 6e-6, 8e-6, 10e-6], 5)])
def test_releases_count_bursts(starts, count):
    supply = np.full_like(TIMES, 1.62)
    assert powerup.release_count(TIMES, supply, bursts(TIMES, starts, supply=1.62)) == count


def test_releases_never_released():
    supply = np.full_like(TIMES, 1.62)
    assert powerup.release_count(TIMES, supply, np.full_like(TIMES, 1.62)) == 0
    assert powerup.release_count(TIMES, supply, np.zeros_like(TIMES)) == 0


def test_releases_ignore_low_supply():
    # a fall while the supply is still under 1 V is the ramp, not a release
    active = bursts(TIMES, [0.2e-6, 3e-6], width=0.2e-6)
    assert powerup.release_count(TIMES, RAMP, np.minimum(active, RAMP)) == 1


def test_releases_threshold_follows_supply():
    # 0.9 V sits above half of 1.62 V and below half of 1.98 V
    active = np.where((TIMES > 2e-6) & (TIMES < 4e-6), 0.9, 0.0)
    assert powerup.release_count(TIMES, np.full_like(TIMES, 1.62), active) == 1
    assert powerup.release_count(TIMES, np.full_like(TIMES, 1.98), active) == 0


def test_releases_after_brownout():
    supply = np.where((TIMES > 20e-6) & (TIMES < 30e-6), 0.5, 1.8)
    active = bursts(TIMES, [1e-6, 30e-6, 33e-6])
    assert powerup.release_count(TIMES, supply, active) == 3
    assert powerup.release_count(TIMES, supply, active, after=19e-6) == 2

    # still high when the supply collapses, high again on return: the return's fall counts once
    active = np.where((TIMES > 15e-6) & (TIMES < 32e-6), 1.8, 0.0)
    assert powerup.release_count(TIMES, supply, active, after=19e-6) == 1


@pytest.mark.parametrize("times, supply, active, after", [
    ([0, 1e-6], [1.8, 1.8], [0.0], 0.0),
    ([], [], [], 0.0),
    ([0, 1e-6], [1.8, 1.8], [1.8, 0.0], 2e-6),
])
def test_releases_reject(times, supply, active, after):
    with pytest.raises(ValueError):
        powerup.release_count(times, supply, active, after)


# tables from wrdata

def test_read_table_with_header():
    columns = powerup.read_table(" time  v(vdd)  v(active)\n0 1.8 0\n1e-6 1.8 1.8\n", 3, "case")
    assert columns == [[0.0, 1e-6], [1.8, 1.8], [0.0, 1.8]]


@pytest.mark.parametrize("text", [
    "0 1.8 0\n1e-6 1.8\n",
    "0 1.8 0\n1e-6 1.8 garbage\n",
    "0 1.8 0\n1e-6 1.8 nan\n",
    "1e-6 1.8 0\n0 1.8 0\n",
    "time vdd active\n",
    "",
    "0 1.8 0\n",
    "time vdd active\n0 1.8 0\n",
    "0 1.8 0\n1e-6 1e999 0\n",
    "0 1.8 0\n1e-6 1.8 -1e999\n",
])
def test_read_table_rejects(text):
    with pytest.raises(ValueError):
        powerup.read_table(text, 3, "case")


# start-up figures together

LOG = "i_final_op = 2e-06\nmag_code = 41\nt_start = 0\nt_watch = 0\n"


def two_bursts():
    current = np.where(TIMES < 10e-6, 0.0, 2e-6) + 5e-6 * bursts(TIMES, [2e-6, 5e-6], supply=1.0)
    active = np.minimum(bursts(TIMES, [1.5e-6, 4.5e-6], width=0.5e-6, supply=1.62), RAMP)
    return table(TIMES, current), table(TIMES, RAMP, active)


def test_figures_two_bursts():
    data, active = two_bursts()
    result = settle.figures(LOG, data, active)
    assert result["releases"] == 2
    assert result["peak_ratio"] == pytest.approx(2.5)
    assert result["final_ua"] == pytest.approx(2.0)
    assert result["stalled"] == 0
    assert result["settle_us"] == pytest.approx(10, abs=0.05)


def test_figures_peak_counted_from_watch():
    data, active = two_bursts()
    result = settle.figures(LOG.replace("t_watch = 0", "t_watch = 8e-6"), data, active)
    assert result["peak_ratio"] == pytest.approx(1.0)
    assert result["releases"] == 0


def test_figures_false_point_plateau():
    log = "i_final_op = 6e-07\nmag_code = 41\nt_start = 0\nt_watch = 0\n"
    data = table(TIMES, np.where(TIMES < 1e-6, 0.0, 0.6e-6))
    _, active = two_bursts()
    result = settle.figures(log, data, active)
    assert result["stalled"] == 1
    assert result["settle_us"] > 1000


@pytest.mark.parametrize("log", [
    "i_final_op = 2e-06\nmag_code = 41\nt_start = 0\n",
    "i_final_op = -2e-06\nmag_code = 41\nt_start = 0\nt_watch = 0\n",
    "i_final_op = 2e-06\nmag_code = 41\nt_start = 0\nt_watch = 0\nt_watch = 1e-6\n",
])
def test_figures_reject_log(log):
    data, active = two_bursts()
    with pytest.raises(ValueError):
        settle.figures(log, data, active)


# delay after the supply is up

def test_delay_from_supply_reaching_final():
    current = np.where(TIMES < 4e-6, 0.0, 2e-6 * np.minimum((TIMES - 4e-6) / 1e-6, 1.0))
    result = settle.figures(LOG, table(TIMES, current), table(TIMES, RAMP, np.zeros_like(TIMES)))
    assert result["delay_us"] == pytest.approx(3.05, abs=0.03)


def test_delay_counts_from_the_last_dip():
    supply = np.where((TIMES > 20e-6) & (TIMES < 22e-6), 0.5, RAMP)
    current = np.where(TIMES < 25e-6, 0.0, 2e-6)
    result = settle.figures(LOG, table(TIMES, current), table(TIMES, supply, np.zeros_like(TIMES)))
    assert result["delay_us"] == pytest.approx(3.0, abs=0.03)


def test_delay_zero_when_already_running():
    current = np.full_like(TIMES, 2e-6)
    result = settle.figures(LOG, table(TIMES, current), table(TIMES, RAMP, np.zeros_like(TIMES)))
    assert result["delay_us"] == pytest.approx(0.0, abs=1e-9)


def test_delay_never_reached_is_penalised():
    current = np.full_like(TIMES, 0.05e-6)
    result = settle.figures(LOG, table(TIMES, current), table(TIMES, RAMP, np.zeros_like(TIMES)))
    assert result["delay_us"] > 1000


def run_settle(directory, *tags):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", "settle.py"), *tags],
                          env=environment, capture_output=True, text=True)


def test_settle_script_prints_figures(tmp_path):
    data, active = two_bursts()
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "startup.dat").write_text(data)
    assert run_settle(tmp_path).returncode != 0

    (tmp_path / "active.dat").write_text(active.replace("1.620000000e+00", "1.62O", 1))
    assert run_settle(tmp_path).returncode != 0

    (tmp_path / "active.dat").write_text(active)
    completed = run_settle(tmp_path)
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert "releases = 2" in lines
    assert "peak_ratio = 2.5" in lines


# loop margins
FREQUENCIES = np.logspace(1, 9, 321)


def response(poles, gain, zeros=(), frequencies=FREQUENCIES):
    s = 2j * np.pi * frequencies
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    return value


def bode(value):
    return list(20 * np.log10(np.abs(value))), list(np.degrees(np.unwrap(np.angle(value))))


def exact_margins(poles, gain):
    fine = np.logspace(1, 10, 2_000_001)
    gain_db, phase = (np.array(part) for part in bode(response(poles, gain, frequencies=fine)))
    crossover = np.argmax(gain_db <= 0)
    below = crossover + np.argmax(phase[crossover:] <= -180)
    return fine[crossover], 180 + phase[crossover], -gain_db[below]


def test_margins_three_poles():
    poles, gain = (100.0, 2e6, 5e6), 1e4
    crossover, phase_margin, gain_margin = loop.margins(FREQUENCIES, *bode(response(poles, gain)))
    expected = exact_margins(poles, gain)
    assert crossover == pytest.approx(expected[0], rel=0.01)
    assert phase_margin == pytest.approx(expected[1], abs=0.2)
    assert gain_margin == pytest.approx(expected[2], abs=0.1)
    assert 10 < gain_margin < 20


def test_margins_sign_of_gain_margin():
    # more gain brings the -180 degree point above 0 dB: the margin turns negative
    gain_margin = loop.margins(FREQUENCIES, *bode(response((100.0, 2e6, 5e6), 1e6)))[2]
    assert gain_margin < 0


def test_margins_phase_never_reaches_180():
    # two poles: the margin is read at the top of the sweep
    gain_db, phase = bode(response((100.0, 5e6), 1e4))
    crossover, _, gain_margin = loop.margins(FREQUENCIES, gain_db, phase)
    assert gain_margin == pytest.approx(-gain_db[-1])

    short = FREQUENCIES < 50 * crossover
    with pytest.raises(ValueError):
        loop.margins(list(FREQUENCIES[short]), list(np.array(gain_db)[short]), list(np.array(phase)[short]))


def test_margins_reject():
    gain_db, phase = bode(response((100.0, 2e6, 5e6), 1e-2))
    with pytest.raises(ValueError):
        loop.margins(FREQUENCIES, gain_db, phase)
    with pytest.raises(ValueError):
        loop.margins(FREQUENCIES[:-1], gain_db, phase)
    with pytest.raises(ValueError):
        loop.margins(FREQUENCIES[::-1], gain_db, phase)


def test_crossings_shelf():
    # a shelf that dips just under 0 dB and back over crosses three times
    corners = np.log10([10, 1e5, 3e5, 1e6, 1e9])
    gain_db = np.interp(np.log10(FREQUENCIES), corners, [80, -1, 1, 0.5, -60])
    assert loop.crossings(list(gain_db)) == 3
    assert loop.crossings(bode(response((100.0, 2e6, 5e6), 1e4))[0]) == 1
    assert loop.crossings([-1.0, 1.0, 2.0]) == 1
    assert loop.crossings([1.0, -1.0, 2.0, -2.0]) == 3
    assert loop.crossings([-1.0, -2.0]) == 0


def loop_file(copy):
    gain_db, phase = bode(response((100.0, 2e6, 5e6), 1e4))
    return table(FREQUENCIES, gain_db, phase, copy)


def test_loop_figures_copy_gain_both_orders():
    rising = np.linspace(0.1, 0.4, len(FREQUENCIES))
    assert loop.figures(loop_file(rising), "case")["copy_gain"] == pytest.approx(0.4)
    assert loop.figures(loop_file(rising[::-1]), "case")["copy_gain"] == pytest.approx(0.4)


def run_loop(directory, *codes):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", "loop.py"), *codes],
                          env=environment, capture_output=True, text=True)


def test_loop_script(tmp_path):
    good = loop_file(np.full_like(FREQUENCIES, 0.2))
    (tmp_path / "loop_0.dat").write_text(good)
    assert run_loop(tmp_path).returncode != 0
    assert run_loop(tmp_path, "0", "63").returncode != 0

    (tmp_path / "loop_63.dat").write_text("\n".join(good.splitlines()[:-1] + ["1e9 -40 -500"]))
    assert run_loop(tmp_path, "0", "63").returncode != 0

    (tmp_path / "loop_63.dat").write_text(good)
    completed = run_loop(tmp_path, "0", "63")
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert lines.count("crossings = 1") == 2
    assert len([line for line in lines if line.startswith("gm_db = ")]) == 2


def test_loop_script_prints_known_margins(tmp_path):
    # three equal poles at 10 kHz and a dc gain of 4: the phase reaches -180 degrees at
    # sqrt(3) times the pole, where the gain is 4 / 8, and the gain is 1 at sqrt(4^(2/3) - 1) times it
    pole = 1e4
    frequencies = np.logspace(1, 9, 801)
    gain_db, phase = bode(response((pole, pole, pole), 4.0, frequencies=frequencies))
    (tmp_path / "loop_41.dat").write_text(table(frequencies, gain_db, phase, np.full_like(frequencies, 0.05)))
    completed = run_loop(tmp_path, "41")
    assert completed.returncode == 0, completed.stderr
    printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    crossover = math.sqrt(4 ** (2 / 3) - 1)
    assert float(printed["crossover_khz"]) == pytest.approx(crossover * pole / 1e3, rel=2e-3)
    assert float(printed["pm_deg"]) == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)), abs=0.05)
    assert float(printed["gm_db"]) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert float(printed["crossings"]) == 1
    assert float(printed["copy_gain"]) == pytest.approx(0.05)


# model check log

CHECKED = """@check on
Checking parameters for BSIM 4.5 model xdut.xopen.xr2.xm0:nshort_model.24
Warning: Eta0 = -0.0111601 is negative.
Checking parameters for BSIM 4.5 model xdut.xopen.xstart.xmjl[0]:pshort_model.41
Fatal: Pclm = -0.00102272 is not positive.
Warning: A2 = 1.1022 is larger than 1. A2 is set to 1 and A1 is set to 0.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xdut.xopen.xstart.xmjl[0]:pshort_model.41 of device instance m.xdut.xopen.xstart.xmjl[0]
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Warning: xdut.xopen.xps0:sky130_fd_pr__model__parasitic__diode_ps2dn_diode: IKR too small - model effect disabled!
"""


def test_modelcheck_messages():
    found, ran = modelcheck.messages(CHECKED)
    assert found == [
        "xdut.xopen.xr2.xm0:nshort_model.24: Warning: Eta0 = -0.0111601 is negative.",
        "xdut.xopen.xstart.xmjl[0]:pshort_model.41: Fatal: Pclm = -0.00102272 is not positive.",
        "xdut.xopen.xstart.xmjl[0]:pshort_model.41: Warning: A2 = 1.1022 is larger than 1. A2 is set to 1 and A1 is set to 0.",
    ]
    assert ran is False


def test_modelcheck_clean():
    found, ran = modelcheck.messages("@check on\nNote: Starting dynamic gmin stepping\n@supply 1.8\n")
    assert found == [] and ran is True
    found, _ = modelcheck.messages("@check on\nFatal: Vth0 out of range\n@supply 1.8\n")
    assert len(found) == 1


def test_modelcheck_kit_cells_apart():
    cells = modelcheck.kit_cells("xkey0 bank0 bank1 vss vss vdd vdd key0 sky130_fd_sc_hd__or2_2\n"
                                 "xr1 a b c alfbiasref_trimres\n* comment\n")
    assert cells == {"xkey0"}
    found = ["xdut.xopen.xdec.xkey0.x3:nshort_model.40: Warning: Eta0 = -0.03 is negative.",
             "xdut.xopen.xr1a.xm0:nshort_model.24: Warning: Eta0 = -0.01 is negative."]
    own, kit = modelcheck.split_kit(found, cells)
    assert own == [found[1]] and kit == [found[0]]
    own, kit = modelcheck.split_kit(list(reversed(found)), cells)
    assert own == [found[1]] and kit == [found[0]]


@pytest.mark.parametrize("output", ["@check off\n@supply 1.8\n", "", "@supply 1.8\n"])
def test_modelcheck_rejects_check_off(output):
    with pytest.raises(ValueError):
        modelcheck.messages(output)


# function decks on a behavioural stand-in

CASES = os.path.join(ROOT, "tests", "cases")


def run_function_deck(directory, deck, low, high, steady):
    with open(os.path.join(ROOT, "bench", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    stub = os.path.join(CASES, "function_ripple", "stub.spice")
    body = body.replace(".include ../netlist/alfbiasref.spice\n", "").replace(".include fixture.spice\n", f".include {stub}\n")
    levels = f".param vdd=1.8 low_ua={low} high_ua={high} steady_ua={steady}\n"
    path = directory / deck
    path.write_text(title + "\n" + levels + body)
    completed = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("iout_ua", "iout1_ua", "idd_ua"):
            figures.setdefault(name, []).append(float(value))
    return figures


def test_function_ripple_fails_window(tmp_path):
    # a 0 to 4 uA square wave averages 2.0 uA and must still fall outside 1.7 to 2.3 uA
    figures = run_function_deck(tmp_path, "function.sp", 0, 4, 2)
    assert sorted(figures["iout_ua"]) == pytest.approx([0, 2, 2, 4], abs=1e-3)
    assert not all(1.7 <= value <= 2.3 for value in figures["iout_ua"])
    assert len(figures["iout1_ua"]) == 1 and not 1.7 <= figures["iout1_ua"][0] <= 2.3


@pytest.mark.parametrize("low, high, farther", [(1.9, 2.6, 2.6), (1.2, 2.1, 1.2)])
def test_function_spread_takes_farther_extreme(tmp_path, low, high, farther):
    figures = run_function_deck(tmp_path, "function.sp", low, high, 2)
    assert figures["iout1_ua"] == [pytest.approx(farther, abs=1e-3)]


def test_function_open_ripple(tmp_path):
    figures = run_function_deck(tmp_path, "function_open.sp", 2.05, 2.05, 1.5)
    assert sorted(figures["iout_ua"]) == pytest.approx([1.5, 1.5, 2.05, 2.05], abs=1e-3)
    assert "iout1_ua" not in figures
