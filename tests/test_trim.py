import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
import trim  # noqa: E402

TARGET = measure.TARGET_CURRENT
OFFSET = measure.CHAIN_OFFSET
NOMINAL = measure.NOMINAL_CODE


# ngspice output of a session

POINTS = [trim.Point(1, 40, 27.0, 1.8), trim.Point(2, 37, 85.0, 1.62)]
WINDOW = {"low1": 1.999e-6, "high1": 2.0005e-6, "low2": 2.009e-6, "high2": 2.0105e-6}


def point_output(index, point, skip=None, thermometer=None, window=False):
    values = {"current1": 2.0e-6, "current2": 2.01e-6}
    if window:
        values.update(WINDOW)
    else:
        values["active"] = 0.003
    values.update({"supply": point.supply, "thermometer": thermometer or 1 + 0.01 * (point.temp - 27)})
    values.update((f"level_{pin}", level) for pin, level in trim.pin_levels(point).items())
    lines = [f"@point {index}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in values.items() if name != skip]
    return lines


def session_output(window=False, **changes):
    lines = ["Circuit: alfbiasref trim search"]
    for index, point in enumerate(POINTS):
        lines += point_output(index, point, window=window, **(changes if index == 1 else {}))
    return "\n".join(lines + ["@done"])


def test_parse_good():
    assert trim.parse(session_output(), POINTS) == [{"current1": 2.0e-6, "current2": 2.01e-6, "active": 0.003}] * 2


def test_parse_window():
    values = trim.parse(session_output(window=True), POINTS, trim.WINDOW_NAMES)
    assert values[1] == {"current1": 2.0e-6, "current2": 2.01e-6, **WINDOW}


def test_pin_levels_encode_codes():
    levels = trim.pin_levels(trim.Point(2, 37, 27.0, 1.62))
    assert [levels[pin] for pin in trim.PINS] == [0, 1.62, 1.62, 0, 1.62, 0, 0, 1.62]


@pytest.mark.parametrize("output", [
    session_output(skip="current1"),
    session_output(skip="active"),
    session_output(thermometer=0.53),
    session_output().replace("@done", ""),
    session_output().replace("current2 = 2.0100000000e-06", "current2 = 2.0l00000000e-06", 1),
    session_output().replace("@point 1", "@point 2"),
    session_output() + "\nError: no such vector i(vmeas1)",
    "\n".join(point_output(0, POINTS[0]) + ["@done"]),
    session_output().replace("@point 1", "Note: Transient op started\n@point 1"),
    session_output().replace("@point 1", "Note: Transient op finished successfully\n@point 1"),
    session_output(window=True),
])
def test_parse_rejects(output):
    with pytest.raises(trim.SimulationError):
        trim.parse(output, POINTS)


def test_parse_window_rejects_missing():
    with pytest.raises(trim.SimulationError):
        trim.parse(session_output(window=True, skip="high2"), POINTS, trim.WINDOW_NAMES)
    with pytest.raises(trim.SimulationError):
        trim.parse(session_output(), POINTS, trim.WINDOW_NAMES)


# an operating point that ngspice could not solve

UNSOLVED_LINES = [
    "Error: The operating point could not be simulated successfully.",
    "op simulation(s) aborted",
    "Warning from checkvalid: vector vmeas1#branch is not available or has zero length.",
    'Error: RHS "i(vmeas1)" invalid',
    'Error: RHS "v(xdut.xopen.active)" invalid',
    "Warning from checkvalid: vector current1 is not available or has zero length.",
]


def unsolved_output(errors=UNSOLVED_LINES, window=False):
    lines = ["Circuit: alfbiasref trim search"] + point_output(0, POINTS[0], window=window)
    lines += ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000", "DC solution failed -", "@point 1", "@done"]
    return "\n".join(lines + list(errors))


def test_parse_unsolved_point():
    values = trim.parse(unsolved_output(), POINTS)
    assert values == [{"current1": 2.0e-6, "current2": 2.01e-6, "active": 0.003}, None]


@pytest.mark.parametrize("output", [
    unsolved_output(errors=UNSOLVED_LINES[1:]),
    unsolved_output(errors=UNSOLVED_LINES + UNSOLVED_LINES[:1]),
    unsolved_output(errors=UNSOLVED_LINES + ["Error: no such vector i(vmeas3)"]),
    unsolved_output(errors=UNSOLVED_LINES + ['Error: RHS "v(other)" invalid']),
    unsolved_output().replace("@point 1", "@point 1\ncurrent1 = 2.0e-06"),
    unsolved_output(window=True),
    session_output() + "\n" + UNSOLVED_LINES[0],
])
def test_parse_unsolved_rejects(output):
    with pytest.raises(trim.SimulationError):
        trim.parse(output, POINTS, trim.WINDOW_NAMES if "low1" in output else trim.OP_NAMES)


def test_bench_takes_unsolved_point_from_powerup():
    points = [trim.Point(1, NOMINAL, 27.0, 1.8), trim.Point(1, NOMINAL, 70.0, 1.62)]
    calls = []

    def session(name, title, asked, powerup):
        calls.append((name, powerup, list(asked)))
        if not powerup:
            return [{"current1": TARGET, "current2": TARGET, "active": 0.003}, None]
        return [rerun(1.99e-6, 1.995e-6)]

    bench = trim.Bench(session)
    results = bench("trim_held", "test", points)
    assert results == [(TARGET, TARGET), (1.99e-6, 1.995e-6)]
    assert (bench.reruns, bench.unsolved, bench.unsettled) == (1, 1, 0)
    assert calls[1][2] == [points[1]]


@pytest.mark.parametrize("powerup", [False, True])
def test_deck_deselects_transient_op(powerup):
    lines = trim.control(POINTS, powerup)
    assert trim.NO_TRANSIENT_OP == "optran 1 1 1 0 10u 0"
    first = min(index for index, line in enumerate(lines) if line in ("reset", "op") or line.startswith("tran "))
    assert trim.NO_TRANSIENT_OP in lines[:first]
    assert not any(line.startswith("optran 0") for line in lines)


# power-up reruns

def test_chain_ratio():
    assert measure.chain_ratio(NOMINAL) == 1.0
    assert measure.chain_ratio(63) == pytest.approx(((OFFSET - NOMINAL) / (OFFSET - 63)) ** measure.CHAIN_EXPONENT)
    assert measure.chain_ratio(0) < 1 < measure.chain_ratio(63)
    with pytest.raises(ValueError):
        measure.chain_ratio(64)


def test_settled_flat():
    assert measure.powerup_settled(2.0e-6, 1.9995e-6, 2.0005e-6, 1.0)


@pytest.mark.parametrize("low, high", [(1.997e-6, 2.0e-6), (2.0e-6, 2.003e-6)])
def test_unsettled_ripple_either_side(low, high):
    assert not measure.powerup_settled(2.0e-6, low, high, 1.0)


def test_false_point_is_unsettled():
    # flat, but parked at the false operating point
    assert not measure.powerup_settled(0.6e-6, 0.6e-6, 0.6e-6, 1.0)


def test_window_follows_code():
    top = measure.chain_ratio(63)
    assert measure.powerup_settled(3.0e-6, 3.0e-6, 3.0e-6, top)
    assert not measure.powerup_settled(3.0e-6, 3.0e-6, 3.0e-6, 1.0)
    assert not measure.powerup_settled(1.2e-6, 1.2e-6, 1.2e-6, 1.0)
    assert measure.powerup_settled(1.2e-6, 1.2e-6, 1.2e-6, measure.chain_ratio(0))


@pytest.mark.parametrize("final, low, high, ratio", [
    (2.0e-6, 2.0005e-6, 1.9995e-6, 1.0),
    (2.0e-6, float("nan"), 2.0e-6, 1.0),
    (None, 2.0e-6, 2.0e-6, 1.0),
    ("2u", 2.0e-6, 2.0e-6, 1.0),
    (2.0e-6, 2.0e-6, 2.0e-6, 0.0),
])
def test_settled_rejects(final, low, high, ratio):
    with pytest.raises(ValueError):
        measure.powerup_settled(final, low, high, ratio)


def fake_session(stuck, reruns):
    """Session stub: points in stuck read zero from op, then reruns[index] from the power-up."""
    calls = []

    def session(name, title, points, powerup):
        calls.append((name, powerup, list(points)))
        if not powerup:
            return [{"current1": 0.0 if index in stuck else TARGET, "current2": 0.0 if index in stuck else TARGET,
                     "active": 0.003} for index in range(len(points))]
        return [reruns[index] for index in sorted(stuck)]
    return session, calls


def rerun(final1, final2, spread1=0.0, spread2=0.0):
    return {"current1": final1, "low1": final1 - spread1, "high1": final1 + spread1,
            "current2": final2, "low2": final2 - spread2, "high2": final2 + spread2}


@pytest.mark.parametrize("bad", [
    rerun(2.0e-6, 2.0e-6, spread1=0.01e-6),
    rerun(2.0e-6, 2.0e-6, spread2=0.01e-6),
    rerun(0.6e-6, 2.0e-6),
    rerun(2.0e-6, 0.6e-6),
])
def test_bench_counts_unsettled_reruns(bad):
    points = [trim.Point(1, NOMINAL, 27.0, 1.8)] * 4
    reruns = {1: rerun(2.0e-6, 2.01e-6, 0.0001e-6, 0.0001e-6), 3: bad}
    session, calls = fake_session({1, 3}, reruns)
    bench = trim.Bench(session)
    results = bench("trim_held", "test", points)
    assert bench.reruns == 2
    assert bench.unsettled == 1
    assert results[1] == (2.0e-6, 2.01e-6)
    assert [(name, powerup, len(asked)) for name, powerup, asked in calls] == [
        ("trim_held", False, 4), ("trim_held_powerup", True, 2)]


def test_bench_reruns_undecided_start_up():
    points = [trim.Point(1, NOMINAL, -20.0, 1.8), trim.Point(1, NOMINAL, 27.0, 1.8), trim.Point(1, NOMINAL, 85.0, 1.8)]
    calls = []

    def session(name, title, asked, powerup):
        calls.append((name, powerup, list(asked)))
        if not powerup:
            return [{"current1": 1.2e-6, "current2": 1.2e-6, "active": 0.69},
                    {"current1": TARGET, "current2": TARGET, "active": 0.003},
                    {"current1": TARGET, "current2": TARGET, "active": 1.75}]
        return [rerun(1.98e-6, 1.98e-6)] * len(asked)

    bench = trim.Bench(session)
    results = bench("trim_held", "test", points)
    assert results[0] == (1.98e-6, 1.98e-6)
    assert results[1:] == [(TARGET, TARGET)] * 2
    assert bench.reruns == 1
    assert calls[1][2] == [points[0]]


def test_bench_without_reruns():
    session, calls = fake_session(set(), {})
    bench = trim.Bench(session)
    assert bench("trim_nominal", "test", POINTS) == [(TARGET, TARGET)] * 2
    assert (bench.reruns, bench.unsettled, len(calls)) == (0, 0, 1)


# magnitude window

def table(lowest, highest, crossing):
    # currents rise by 1 % a code and reach the target at code crossing
    return {code: TARGET * 1.01 ** (code - crossing) for code in range(lowest, highest + 1)}


def test_window_closed_when_bracketed():
    assert measure.magnitude_window(table(40, 44, 42)) is None
    assert measure.magnitude_window(table(40, 44, 40)) is None
    assert measure.magnitude_window(table(40, 44, 44)) is None


def test_window_widens_down_and_up():
    assert measure.magnitude_window(table(46, 50, 43.2)) == (41, 50)
    assert measure.magnitude_window(table(46, 50, 52.7)) == (46, 55)


def test_window_stops_at_range_ends():
    assert measure.magnitude_window(table(2, 6, -3)) == (0, 6)
    assert measure.magnitude_window(table(0, 6, -3)) is None
    assert measure.magnitude_window(table(60, 63, 70)) is None
    assert measure.magnitude_window(table(55, 59, 70)) == (55, 63)


@pytest.mark.parametrize("currents", [
    {40: TARGET, 42: TARGET},
    {40: TARGET, 41: float("nan")},
    {"40": TARGET},
    {},
    [TARGET, TARGET],
    {63: TARGET, 64: TARGET},
])
def test_window_rejects(currents):
    with pytest.raises(ValueError):
        measure.magnitude_window(currents)


# search on a chain whose exponent is far from the estimate's

SLOPES = {0: 120.0, 1: -20.0, 2: -50.0, 3: -110.0}


def chain_bench(scale, exponent):
    def current(point):
        law = scale * TARGET * ((OFFSET - NOMINAL) / (OFFSET - point.mag)) ** exponent
        return law * (1 + SLOPES[point.bank] * 1e-6 * (point.temp - 27)) * (1 + 0.004 * (point.supply - 1.8))

    def bench(name, title, points):
        return [(current(point), 1.001 * current(point)) for point in points]
    return bench, current


def nearest_code(current, bank):
    return min(range(64), key=lambda code: abs(current(trim.Point(bank, code, 27.0, 1.8)) - TARGET))


@pytest.mark.parametrize("nearest", [45, 37])
def test_search_on_exponent_two_chain(nearest):
    # scaled so that code nearest carries the target; the estimate's own exponent misses by 3 or more
    scale = ((OFFSET - nearest) / (OFFSET - NOMINAL)) ** 2 * (1 + 1e-3)
    bench, current = chain_bench(scale, 2.0)
    estimate = measure.magnitude_estimate(current(trim.Point(1, NOMINAL, 27.0, 1.8)))
    assert abs(estimate - nearest) > trim.CANDIDATE_SPREAD
    assert nearest_code(current, 1) == nearest

    values = dict(trim.search(bench, 1.8))
    assert values["bank_code"] == 1
    assert values["mag_code"] == nearest


def test_search_repeated_point_must_agree():
    bench, _ = chain_bench(1.0, measure.CHAIN_EXPONENT)

    def drifting(name, title, points):
        results = bench(name, title, points)
        if name.startswith("trim_magnitude"):
            results = [(first * 1.001, second) for first, second in results]
        return results

    with pytest.raises(trim.SimulationError):
        trim.search(drifting, 1.8)


@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_search_trims_mean_of_outputs(ratio):
    # output 2 sits 3 % off output 1; the pick centres their mean, which output 1 alone would not
    bench, current = chain_bench(1.0, measure.CHAIN_EXPONENT)

    def split(name, title, points):
        return [(first, first * ratio) for first, _ in bench(name, title, points)]

    values = dict(trim.search(split, 1.8))
    mean = lambda code: current(trim.Point(1, code, 27.0, 1.8)) * (1 + ratio) / 2
    nearest = min(range(64), key=lambda code: abs(mean(code) - TARGET))
    assert values["mag_code"] == nearest
    assert nearest != nearest_code(current, 1)


@pytest.mark.parametrize("target, bank", [(measure.CHORD_TARGET, 2), (0.0, 1)])
def test_search_aims_at_chord_target(target, bank):
    slopes = dict(SLOPES)
    slopes[2] = measure.CHORD_TARGET - 5.0
    slopes[1] = measure.CHORD_TARGET + 14.0

    def current(point):
        law = TARGET * ((OFFSET - NOMINAL) / (OFFSET - point.mag)) ** measure.CHAIN_EXPONENT
        return law * (1 + slopes[point.bank] * 1e-6 * (point.temp - 27))

    def bench(name, title, points):
        return [(current(point), current(point)) for point in points]

    assert dict(trim.search(bench, 1.8, target))["bank_code"] == bank
