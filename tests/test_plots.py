import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

NAMES = ("iout_vs_temperature.png", "startup.png", "psr.png", "loop_gain.png", "supply_step.png")


def write(path, *columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n")


def sweep(first, last, points):
    return np.logspace(np.log10(first), np.log10(last), points)


def fake_run(run):
    """A run folder with every file that the plots read, in the shapes that the benches write."""
    for corner in plots.CORNERS:
        held = os.path.join(run, "spec", "trim", corner, "trim_held.log")
        currents = [2e-6] * (1 + len(plots.TC_TEMPERATURES) + 64)
        os.makedirs(os.path.dirname(held), exist_ok=True)
        with open(held, "w") as handle:
            handle.write("".join(f"current1 = {value:e}\ncurrent2 = {value:e}\n" for value in currents))

        times = np.linspace(0, plots.STARTUP_END, 3001)
        supply = np.minimum(times / 1e-6, 1.0) * plots.STARTUP_SUPPLY
        current = np.where(times > 8e-6, 2e-6, 0.0)
        folder = os.path.join(run, "spec", "startup", f"{corner}_vdd_1.62")
        for tag, _, _ in plots.STARTUP_RUNS:
            write(os.path.join(folder, f"startup{tag}.dat"), times, current)
            write(os.path.join(folder, f"active{tag}.dat"), times, supply, supply)

        times = np.arange(0, 42e-6, 5e-9)
        supply = 1.8 + 0.18 * (np.clip((times - 2e-6) / 1e-9, 0, 1) - np.clip((times - 22e-6) / 1e-9, 0, 1))
        current = 2e-6 * (1 + 0.01 * np.exp(-np.abs(times - 2e-6) / 1e-6) * (times > 2e-6))
        write(os.path.join(run, "spec", "supplystep", corner, "supplystep.dat"), times, supply, current, current)

        for code in plots.CODES:
            frequencies = sweep(*plots.PSR_SWEEP)
            write(os.path.join(run, "spec", "psr", corner, f"psr_{code}.dat"), frequencies, 0.004 + frequencies * 1e-7)
            frequencies = sweep(*plots.LOOP_SWEEP)
            gain = 60 - 20 * np.log10(1 + frequencies / 1e3)
            phase = -np.degrees(np.arctan(frequencies / 1e3) + np.arctan(frequencies / 1e6))
            write(os.path.join(run, "spec", "stb", corner, f"loop_{code}.dat"), frequencies, gain, phase,
                  np.full_like(frequencies, 0.01))


def test_complete_run_draws_every_plot(tmp_path):
    fake_run(tmp_path / "run")
    plots.main([str(tmp_path / "run"), str(tmp_path)])
    for name in NAMES:
        assert (tmp_path / name).stat().st_size > 1000


def test_sweep_values_come_through(tmp_path):
    fake_run(tmp_path)
    frequencies, ratio = plots.read_sweep(str(tmp_path / "spec" / "psr" / "tt" / "psr_41.dat"), 2, plots.PSR_SWEEP)
    assert frequencies[80] == pytest.approx(1e5, rel=1e-6)
    assert ratio[80] == pytest.approx(0.014, rel=1e-6)


def test_missing_file_fails_and_writes_nothing(tmp_path):
    fake_run(tmp_path / "run")
    os.remove(tmp_path / "run" / "spec" / "stb" / "ff_hot" / "loop_63.dat")
    with pytest.raises(SystemExit, match="loop_63"):
        plots.main([str(tmp_path / "run"), str(tmp_path)])
    assert not any((tmp_path / name).exists() for name in NAMES)


@pytest.mark.parametrize("corner, code, last, points, message", [
    ("ss_cold", 0, 1e9, 160, "161 points"),
    ("tt", 63, 1e8, 161, "expected 10 to 1e\\+09"),
])
def test_sweep_of_other_points_or_span_fails(tmp_path, corner, code, last, points, message):
    fake_run(tmp_path)
    frequencies = sweep(10, last, points)
    write(str(tmp_path / "spec" / "psr" / corner / f"psr_{code}.dat"), frequencies, np.full_like(frequencies, 0.01))
    with pytest.raises(SystemExit, match=message):
        plots.plot_psr(str(tmp_path))


def test_garbled_sweep_fails(tmp_path):
    fake_run(tmp_path)
    with open(tmp_path / "spec" / "stb" / "tt" / "loop_41.dat", "a") as handle:
        handle.write("1e9 nan -190\n")
    with pytest.raises(SystemExit):
        plots.plot_loop(str(tmp_path))


def test_wrong_trim_count_fails(tmp_path):
    fake_run(tmp_path)
    with open(tmp_path / "spec" / "trim" / "tt" / "trim_held.log", "a") as handle:
        handle.write("current1 = 2e-6\n")
    with pytest.raises(SystemExit, match="expected 75 points, found 76"):
        plots.plot_temperature(str(tmp_path))


def test_short_startup_fails(tmp_path):
    fake_run(tmp_path)
    times = np.linspace(0, 30e-6, 1501)
    write(str(tmp_path / "spec" / "startup" / "ss_cold_vdd_1.62" / "startup_neg.dat"), times, np.full_like(times, 2e-6))
    with pytest.raises(SystemExit, match="startup_neg"):
        plots.plot_startup(str(tmp_path))


# what each plot draws, read back from its lines

def drawn(axes):
    return [line for line in axes.get_lines() if len(line.get_xdata())]


def line_of(lines, color, style="-"):
    found = [line for line in lines if line.get_color() == color and line.get_linestyle() == style]
    assert len(found) == 1
    return found[0]


def test_psr_draws_each_corner_and_code_from_its_own_file(tmp_path):
    fake_run(tmp_path)
    frequencies = sweep(*plots.PSR_SWEEP)
    expected = {}
    for index, (corner, code) in enumerate((corner, code) for corner in plots.CORNERS for code in plots.CODES):
        ratio = 0.001 * (index + 1) * (1 + frequencies / 1e6)
        write(str(tmp_path / "spec" / "psr" / corner / f"psr_{code}.dat"), frequencies, ratio)
        expected[corner, code] = ratio
    figure, name = plots.plot_psr(str(tmp_path))
    lines = drawn(figure.axes[0])
    assert name == "psr.png" and len(lines) == len(expected)
    for (corner, code), ratio in expected.items():
        line = line_of(lines, plots.COLORS[corner], plots.CODE_STYLES[code][0])
        np.testing.assert_allclose(line.get_xdata(), frequencies, rtol=1e-8)
        np.testing.assert_allclose(line.get_ydata(), ratio, rtol=1e-8)


def test_loop_draws_gain_and_phase_of_each_file(tmp_path):
    fake_run(tmp_path)
    frequencies = sweep(*plots.LOOP_SWEEP)
    expected = {}
    for index, (corner, code) in enumerate((corner, code) for corner in plots.CORNERS for code in plots.CODES):
        gain = 50 + index - 20 * np.log10(1 + frequencies / 1e3)
        phase = -90 - index - np.degrees(np.arctan(frequencies / 1e6))
        write(str(tmp_path / "spec" / "stb" / corner / f"loop_{code}.dat"), frequencies, gain, phase,
              np.full_like(frequencies, 0.01))
        expected[corner, code] = gain, phase
    figure, _ = plots.plot_loop(str(tmp_path))
    gain_lines, phase_lines = drawn(figure.axes[0]), drawn(figure.axes[1])
    for (corner, code), (gain, phase) in expected.items():
        style = plots.CODE_STYLES[code][0]
        np.testing.assert_allclose(line_of(gain_lines, plots.COLORS[corner], style).get_ydata(), gain, rtol=1e-8)
        np.testing.assert_allclose(line_of(phase_lines, plots.COLORS[corner], style).get_ydata(), phase, rtol=1e-8)


def test_temperature_draws_the_held_currents_at_their_temperatures(tmp_path):
    fake_run(tmp_path)
    count = 1 + len(plots.TC_TEMPERATURES) + 64
    for offset, corner in enumerate(plots.CORNERS):
        currents = 2e-6 + 1e-9 * (np.arange(count) + 100 * offset)
        with open(tmp_path / "spec" / "trim" / corner / "trim_held.log", "w") as handle:
            handle.write("".join(f"current1 = {value:.9e}\ncurrent2 = 0\n" for value in currents))
    figure, _ = plots.plot_temperature(str(tmp_path))
    lines = drawn(figure.axes[0])
    for offset, corner in enumerate(plots.CORNERS):
        line = line_of(lines, plots.COLORS[corner])
        positions = np.arange(1, 1 + len(plots.TC_TEMPERATURES)) + 100 * offset
        np.testing.assert_allclose(line.get_xdata(), plots.TC_TEMPERATURES)
        np.testing.assert_allclose(line.get_ydata(), 2 + 1e-3 * positions, rtol=1e-9)


def test_startup_draws_each_run_in_us_and_ua(tmp_path):
    fake_run(tmp_path)
    times = np.linspace(0, plots.STARTUP_END, 3001)
    for offset, corner in enumerate(plots.CORNERS):
        current = 2e-6 * (1 - np.exp(-times / (2e-6 * (offset + 1))))
        write(str(tmp_path / "spec" / "startup" / f"{corner}_vdd_1.62" / "startup_pos.dat"), times, current)
    figure, _ = plots.plot_startup(str(tmp_path))
    lines = drawn(figure.axes[0])
    for offset, corner in enumerate(plots.CORNERS):
        line = line_of(lines, plots.COLORS[corner], "--")
        np.testing.assert_allclose(line.get_xdata(), times * 1e6, rtol=1e-8)
        np.testing.assert_allclose(line.get_ydata(), 2 * (1 - np.exp(-times / (2e-6 * (offset + 1)))),
                                   rtol=1e-7, atol=1e-12)


def test_supply_step_draws_the_deviation_in_percent(tmp_path):
    fake_run(tmp_path)
    figure, _ = plots.plot_supply_step(str(tmp_path))
    up_lines = drawn(figure.axes[0])
    line = line_of(up_lines, plots.COLORS["tt"])
    times, deviation = np.array(line.get_xdata()), np.array(line.get_ydata())
    assert times[0] == pytest.approx(plots.STEP_WINDOW[0] * 1e6, abs=0.01)
    assert times[-1] == pytest.approx(plots.STEP_WINDOW[1] * 1e6, abs=0.01)
    # fake_run's step lifts the current by 1 % at the edge, decaying with 1 us
    assert deviation.max() == pytest.approx(1.0, rel=0.05)
    assert deviation[np.argmin(np.abs(times - 1.0))] == pytest.approx(np.exp(-1), rel=0.1)
