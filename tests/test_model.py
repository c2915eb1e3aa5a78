import dataclasses
import math
import os
import shutil
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import alfbiasref_model as alf  # noqa: E402
import model as bench  # noqa: E402
from alfbiasref_model import Blocks, Chain, DropChain, ModelError, Table  # noqa: E402

LAW_CODES = bench.LAW_CODES
pytestmark = pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
FULL = alf.FULL_CODE


# table

def test_linear_between_samples():
    table = Table("linear", [0.0, 1.0, 2.0], [0.0, 10.0, 30.0])
    assert table.at(0.25) == pytest.approx(2.5)
    assert table.at(1.5) == pytest.approx(20.0)
    assert table.at(0.0) == 0.0
    assert table.at(2.0) == 30.0


def test_logarithmic_between_samples():
    # geometric mean, where a linear reading would give 50.5
    table = Table("log", [0.0, 1.0], [1.0, 100.0], logarithmic=True)
    assert table.at(0.5) == pytest.approx(10.0, rel=1e-12)
    assert table.at(0.25) == pytest.approx(math.sqrt(10.0), rel=1e-12)


def test_inverse_rising_and_falling():
    rising = Table("rising", [0.0, 1.0, 2.0], [0.0, 10.0, 30.0])
    assert rising.inverse(20.0) == pytest.approx(1.5)
    assert rising.inverse(5.0) == pytest.approx(0.5)
    falling = Table("falling", [0.0, 1.0, 2.0], [30.0, 10.0, 0.0])
    assert falling.inverse(20.0) == pytest.approx(0.5)
    assert falling.inverse(5.0) == pytest.approx(1.5)
    assert Table("log rising", [0.0, 1.0], [1.0, 100.0], logarithmic=True).inverse(10.0) == pytest.approx(0.5)
    assert Table("log falling", [0.0, 1.0], [100.0, 1.0], logarithmic=True).inverse(10.0) == pytest.approx(0.5)


@pytest.mark.parametrize("value", [-0.01, 2.01, float("nan")])
def test_abscissa_outside_fails(value):
    with pytest.raises(ModelError):
        Table("linear", [0.0, 1.0, 2.0], [0.0, 10.0, 30.0]).at(value)


@pytest.mark.parametrize("value", [-1.0, 31.0])
def test_inverse_outside_fails(value):
    with pytest.raises(ModelError):
        Table("linear", [0.0, 1.0, 2.0], [0.0, 10.0, 30.0]).inverse(value)


@pytest.mark.parametrize("value", [0.0, -1.0, 0.5, 101.0])
def test_logarithmic_inverse_outside_fails(value):
    with pytest.raises(ModelError):
        Table("log", [0.0, 1.0], [1.0, 100.0], logarithmic=True).inverse(value)


@pytest.mark.parametrize("x, y, logarithmic", [
    ([0.0, 1.0, 2.0], [0.0, 2.0, 1.0], False),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], False),
    ([0.0, 0.0, 2.0], [0.0, 1.0, 2.0], False),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], False),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], False),
    ([0.0, 1.0, float("inf")], [0.0, 1.0, 2.0], False),
    ([0.0], [1.0], False),
    ([], [], False),
    ([0.0, 1.0, 2.0], [0.0, 1.0], False),
    ([0.0, 1.0], ["a", "b"], False),
    ([0.0, None], [0.0, 1.0], False),
    (None, [0.0, 1.0], False),
    ([0.0, 1.0], [0.0, 1.0], True),
    ([0.0, 1.0], [-1.0, 1.0], True),
])
def test_bad_table_fails(x, y, logarithmic):
    with pytest.raises(ModelError):
        Table("bad", x, y, logarithmic=logarithmic)


@pytest.mark.parametrize("y", [[0.0, 2.0, 1.0], [5.0, 5.0, 5.0]])
def test_unchecked_table_reads_but_has_no_inverse(y):
    table = Table("unchecked", [0.0, 1.0, 2.0], y, monotonic=False)
    assert table.at(1.5) == pytest.approx((y[1] + y[2]) / 2)
    with pytest.raises(ModelError):
        table.inverse(y[1])


# chain law

def law_chain(full=100.0, unit=1.0, slope=0.0):
    """R(63) = full + slope v, and each cleared bit k adds 2^k (unit + slope v)."""
    return {code: Table(f"code {code}", [0.0, 1.0],
                        [full + (FULL - code) * unit, full + slope + (FULL - code) * (unit + slope)],
                        monotonic=False)
            for code in LAW_CODES}


@pytest.mark.parametrize("code, expected", [(63, 100.0), (62, 101.0), (31, 132.0), (40, 123.0), (1, 162.0),
                                            (0, 163.0)])
def test_chain_law(code, expected):
    assert Chain("made up", law_chain()).resistance(code, 0.3) == pytest.approx(expected, rel=1e-12)


def test_chain_reads_at_the_node_voltage():
    chain = Chain("sloped", law_chain(slope=10.0))
    assert chain.resistance(63, 0.5) == pytest.approx(105.0)
    assert chain.resistance(0, 0.5) == pytest.approx(105.0 + 63 * 6.0)
    assert chain.resistance(0, 0.0) == pytest.approx(163.0)


def leaky(full, leak, drop):
    """Law tables of a chain that also leaks a fixed current, as seen with the given drop across it."""
    return Chain(f"leaky at {drop}", {code: Table(f"code {code}", table.x, [drop / (drop / value + leak)
                                                                             for value in table.y],
                                                    monotonic=False)
                                      for code, table in law_chain(full=full).items()})


def test_drop_chain_reads_between_drops():
    chain = DropChain("R2", {0.10: Chain("high", law_chain(full=110.0)), 0.05: Chain("low", law_chain(full=100.0)),
                             0.15: Chain("top", law_chain(full=130.0))})
    assert chain.resistance(63, 0.3, 0.05) == pytest.approx(100.0)
    assert chain.resistance(63, 0.3, 0.10) == pytest.approx(110.0)
    assert chain.resistance(63, 0.3, 0.075) == pytest.approx(0.075 / (0.05 / 100 + 0.5 * (0.10 / 110 - 0.05 / 100)))
    assert chain.resistance(63, 0.3, 0.125) == pytest.approx(0.125 / (0.10 / 110 + 0.5 * (0.15 / 130 - 0.10 / 110)))
    assert chain.resistance(0, 0.3, 0.15) == pytest.approx(193.0)


@pytest.mark.parametrize("drop", [0.03, 0.057, 0.084, 0.15])
def test_drop_chain_with_a_leak_is_exact(drop):
    # a fixed leak makes the resistance follow 1 / drop, which a linear reading of it would miss
    chain = DropChain("R2", {level: leaky(50e3, 20e-9, level) for level in (0.03, 0.15)})
    assert chain.resistance(63, 0.3, drop) == pytest.approx(drop / (drop / 50e3 + 20e-9), rel=1e-12)


@pytest.mark.parametrize("drop", [0.049, 0.151, float("nan")])
def test_drop_chain_outside_fails(drop):
    chain = DropChain("R2", {0.05: Chain("low", law_chain()), 0.15: Chain("high", law_chain())})
    with pytest.raises(ModelError):
        chain.resistance(63, 0.3, drop)


@pytest.mark.parametrize("chains", [{0.05: Chain("low", law_chain())},
                                    {0.0: Chain("zero", law_chain()), 0.1: Chain("high", law_chain())}])
def test_drop_chain_bad_drops_fail(chains):
    with pytest.raises(ModelError):
        DropChain("R2", chains)


def test_chain_missing_law_code_fails():
    law = law_chain()
    del law[31]
    with pytest.raises(ModelError):
        Chain("short", law)


@pytest.mark.parametrize("code", [-1, 64, 1.0, 40.5, "40", None])
def test_chain_bad_code_fails(code):
    with pytest.raises(ModelError):
        Chain("made up", law_chain()).resistance(code, 0.3)


# synthetic circuit with a closed-form operating point

SLOPE = 1.3 * alf.thermal_voltage(27.0)
UNIT = 1e-6 * math.exp(-0.4 / SLOPE)
RATIOS = {1: 8, 2: 4}
R1 = (400e3, 1e3)
R2 = (70e3, 500.0)
NODE = [0.15 + 0.002 * step for step in range(251)]


def exponential(name, ratio):
    return Table(name, NODE, [ratio * UNIT * math.exp(volts / SLOPE) for volts in NODE], logarithmic=True)


def gate_line(name):
    return Table(name, [0.0, 1.0], [1e-12, 1e-2], logarithmic=True)


def synthetic(ratios=RATIOS):
    banks = {bank: exponential(f"bank {bank}", ratio) for bank, ratio in ratios.items()}
    r2 = Chain("R2", law_chain(*R2))
    return Blocks(27.0, exponential("DT0", 1), banks, Chain("R1", law_chain(*R1)), DropChain("R2", {0.01: r2, 0.2: r2}),
                  gate_line("P1"), gate_line("P2"), gate_line("output 1"), gate_line("output 2"),
                  Table("no offset", [0.0, 1.0], [0.0, 0.0], monotonic=False))


def resistances(mag):
    return R1[0] + (FULL - mag) * R1[1], R2[0] + (FULL - mag) * R2[1]


def closed_form(bank, mag):
    """Branch voltage, PTAT current and branch current of the ideal circuit."""
    r1, r2 = resistances(mag)
    ptat = SLOPE * math.log(RATIOS[bank]) / r2
    volts = SLOPE * math.log(ptat / UNIT)
    return volts, ptat, volts / r1 + ptat


@pytest.mark.parametrize("bank, mag", [(1, 63), (2, 40), (1, 0)])
def test_operating_point_closed_form(bank, mag):
    point = alf.operating_point(synthetic(), bank, mag)
    volts, _, current = closed_form(bank, mag)
    assert point.vp == pytest.approx(volts, abs=1e-8)
    assert point.vp - point.vd == pytest.approx(SLOPE * math.log(RATIOS[bank]), abs=1e-8)
    assert point.vn == point.vp
    assert point.current == pytest.approx(current, rel=1e-6)
    assert point.iout1 == pytest.approx(current, rel=1e-6)
    assert point.iout2 == pytest.approx(current, rel=1e-6)


def test_r2_read_at_the_solved_drop():
    # R2 leaks 20 nA, so the PTAT current is n VT ln K over R2 plus the leak at the solved drop
    leak = 20e-9
    blocks = dataclasses.replace(synthetic(), r2=DropChain("R2", {drop: leaky(R2[0], leak, drop) for drop in (0.02, 0.2)}))
    point = alf.operating_point(blocks, 1, 63)
    drop = SLOPE * math.log(RATIOS[1])
    r1, r2 = resistances(63)
    ptat = drop / r2 + leak
    volts = SLOPE * math.log(ptat / UNIT)
    assert point.vn - point.vd == pytest.approx(drop, abs=1e-8)
    assert point.current == pytest.approx(volts / r1 + ptat, rel=1e-6)
    assert point.current > closed_form(1, 63)[2]


def test_positive_offset_lowers_current():
    # with vp - vn = Vos the bank carries Idt + Vos/R1 under only ln(K) n VT - Vos, so less current
    blocks = synthetic()
    nominal = alf.operating_point(blocks, 1, 63).current
    raised = alf.operating_point(dataclasses.replace(blocks, offset_shift=1e-3), 1, 63)
    lowered = alf.operating_point(dataclasses.replace(blocks, offset_shift=-1e-3), 1, 63)
    assert raised.vp - raised.vn == pytest.approx(1e-3, abs=1e-12)
    assert raised.current < nominal < lowered.current
    assert 0.5 < (nominal - raised.current) / (lowered.current - nominal) < 2


def test_systematic_offset_acts_as_random_offset():
    blocks = synthetic()
    table = dataclasses.replace(blocks, offset=Table("offset", [0.0, 1.0], [1e-3, 1e-3], monotonic=False))
    shift = dataclasses.replace(blocks, offset_shift=1e-3)
    assert alf.operating_point(table, 1, 63).current == pytest.approx(alf.operating_point(shift, 1, 63).current,
                                                                      rel=1e-9)


def test_bank_without_table_fails():
    with pytest.raises(ModelError):
        alf.operating_point(synthetic(), 3, 63)


def test_no_root_fails():
    # equal units make no PTAT voltage, so only the zero-current state is left
    with pytest.raises(ModelError):
        alf.operating_point(synthetic({1: 1}), 1, 63)


# sensitivities

def expected_slopes(bank, mag):
    """Relative change of the current per unit of each term, to first order."""
    r1, r2 = resistances(mag)
    _, ptat, current = closed_form(bank, mag)
    log_share = SLOPE / (r1 * ptat)
    per_offset = -(1 + r2 / r1 + log_share) / r2 * (1 + log_share)
    return {
        "resistor_r2": -(ptat + SLOPE / r1) / current,
        "mirror_out1": 1.0,
        "dtmos_dt0": ((1 + SLOPE / (r2 * ptat)) / r1 + 1 / r2) / current,
        "dtmos_bank": -(1 + log_share) / r2 / current,
        "amplifier_offset": per_offset / current,
    }


def test_sensitivities_closed_form():
    slopes = alf.sensitivities(synthetic(), 1, 63)
    assert set(slopes) == set(alf.MISMATCH_TERMS)
    assert all(math.isfinite(value) for value in slopes.values())
    for term, value in expected_slopes(1, 63).items():
        assert slopes[term] == pytest.approx(value, rel=5e-4), term


def test_r2_sensitivity_is_the_ptat_share():
    _, ptat, current = closed_form(1, 63)
    slope = alf.sensitivities(synthetic(), 1, 63)["resistor_r2"]
    assert slope < 0
    assert 0.8 < slope / -(ptat / current) < 1.25


def test_sensitivities_do_not_follow_the_step(monkeypatch):
    blocks = synthetic()
    single = alf.sensitivities(blocks, 1, 63)
    doubled = {term: (name, nominal, 2 * step) for term, (name, nominal, step) in alf.MISMATCH_TERMS.items()}
    monkeypatch.setattr(alf, "MISMATCH_TERMS", doubled)
    twice = alf.sensitivities(blocks, 1, 63)
    for term in single:
        assert twice[term] == pytest.approx(single[term], rel=2e-3), term


# agreement and root sum square

@pytest.mark.parametrize("model, circuit, expected", [
    ([2.02e-6, 1.99e-6], [2.0e-6, 2.0e-6], 1.0),
    ([1.99e-6, 2.02e-6], [2.0e-6, 2.0e-6], 1.0),
    ([2.0e-6, 1.97e-6, 2.01e-6], [2.0e-6, 2.0e-6, 2.0e-6], 1.5),
    ([4.0e-6], [2.0e-6], 100.0),
    ([2.0e-6], [4.0e-6], 50.0),
    ([2.0e-6, 2.0e-6], [2.0e-6, 2.0e-6], 0.0),
])
def test_disagreement(model, circuit, expected):
    assert alf.disagreement_pct(model, circuit) == pytest.approx(expected, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("model, circuit", [
    ([2.0e-6], [0.0]),
    ([2.0e-6, 2.0e-6], [2.0e-6, -2.0e-6]),
    ([2.0e-6, 2.0e-6], [2.0e-6]),
    ([2.0e-6], [2.0e-6, 2.0e-6]),
    ([], []),
    ([float("nan")], [2.0e-6]),
    ([2.0e-6], [float("inf")]),
    ([float("-inf")], [2.0e-6]),
])
def test_disagreement_fails(model, circuit):
    with pytest.raises(ModelError):
        alf.disagreement_pct(model, circuit)


@pytest.mark.parametrize("terms, expected", [
    ([3.0, 4.0], 5.0),
    ([4.0, 3.0], 5.0),
    ([-3.0, 4.0], 5.0),
    ((value for value in (1.0, 2.0, 2.0)), 3.0),
    ([0.5], 0.5),
])
def test_root_sum_square(terms, expected):
    assert alf.root_sum_square(terms) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("terms", [[], [float("nan")], [1.0, float("inf")]])
def test_root_sum_square_fails(terms):
    with pytest.raises(ModelError):
        alf.root_sum_square(terms)


# bench readers

COLUMNS = ["v-sweep", "v(nthermometer)", "i(vp0)"]


def test_read_table(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    data = bench.read_table("table.dat", COLUMNS)
    assert list(data) == COLUMNS
    assert list(data["v-sweep"]) == [0.15, 0.154, 0.158]
    assert list(data["i(vp0)"]) == [2.0e-9, 2.5e-9, 3.0e-9]


@pytest.mark.parametrize("name", ["table_renamed.dat", "table_missing.dat", "table_ragged.dat", "table_text.dat",
                                  "table_nan.dat", "table_empty.dat", "table_absent.dat", "table_one_row.dat",
                                  "table_overflow.dat"])
def test_read_table_fails(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(bench.SimulationError):
        bench.read_table(name, COLUMNS)


def test_read_table_wants_every_column(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(bench.SimulationError):
        bench.read_table("table.dat", COLUMNS + ["i(vd0)"])
    with pytest.raises(bench.SimulationError):
        bench.read_table("table.dat", COLUMNS[::-1])


def test_keys():
    assert [bench.keys(bank) for bank in range(4)] == [(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1)]


def test_bits():
    assert bench.bits(0) == [0] * 6
    assert bench.bits(63) == [1] * 6
    assert bench.bits(1) == [1, 0, 0, 0, 0, 0]
    assert bench.bits(40) == [0, 0, 0, 1, 0, 1]


def test_thermometer():
    assert bench.measure_temperature([1.58, 1.58]) == pytest.approx(85.0)
    assert bench.measure_temperature([0.53]) == pytest.approx(-20.0)
    bench.check_temperature("deck", [1.58], 85.0)
    with pytest.raises(bench.SimulationError):
        bench.check_temperature("deck", [1.5802], 85.0)


# ngspice session

def fake_ngspice(monkeypatch, output, returncode=0):
    calls = []

    def completed(command, **options):
        calls.append((command, options["cwd"]))
        return types.SimpleNamespace(returncode=returncode, stdout=output, stderr="")

    monkeypatch.setattr(subprocess, "run", completed)
    return calls


def test_run_writes_deck_and_log(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = fake_ngspice(monkeypatch, "current1 = 2e-06\n@done\n")
    assert bench.run("deck", ["title", ".end"]) == "current1 = 2e-06\n@done\n"
    deck = str(tmp_path / "deck.sp")
    assert calls == [(["ngspice", "-b", deck], str(tmp_path))]
    assert (tmp_path / "deck.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "deck.log").read_text() == "current1 = 2e-06\n@done\n"


@pytest.mark.parametrize("output, returncode", [
    ("@done\n", 1),
    ("current1 = 2e-06\n", 0),
    ("Error: no such vector i(vmeas1)\n@done\n", 0),
    ("Note: Transient op started\n@done\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n@done\n", 0),
])
def test_run_rejects(monkeypatch, tmp_path, output, returncode):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_ngspice(monkeypatch, output, returncode)
    with pytest.raises(bench.SimulationError):
        bench.run("deck", ["title", ".end"])


# noise reader

BAND = 1e6 - 1e3


def noise_case(monkeypatch, tmp_path, log=None, drop=(), replace=None, rows=None):
    """A run folder with the canned noise.dat, edited, and run() answering with the canned log."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    with open(os.path.join(CASES, "noise.log")) as handle:
        canned = handle.read()
    monkeypatch.setattr(bench, "run", lambda name, lines: canned if log is None else log(canned))
    with open(os.path.join(CASES, "noise.dat")) as handle:
        table = [line.split() for line in handle]
    names = table[0]
    kept = [index for index, name in enumerate(names) if name not in drop]
    table = [[row[index] for index in kept] for row in table]
    if replace:
        column = table[0].index(replace[0])
        for row in table[1:]:
            row[column] = replace[1]
    if rows is not None:
        table = table[:1] + table[1:][rows]
    (tmp_path / "noise.dat").write_text("".join(" ".join(row) + "\n" for row in table))


def test_noise_figures(monkeypatch, tmp_path):
    noise_case(monkeypatch, tmp_path)
    total, blocks, resistors = bench.noise_figures(1, 40, 1.8, 2.0e-6)
    assert total == pytest.approx(math.sqrt(25e-14 * BAND) * 1e-6, rel=1e-9)
    assert total == pytest.approx(0.49975e-9, rel=1e-9)
    assert set(blocks) == {"xcore", "xamp", "xr1a", "bench"}
    assert blocks["xcore"] == pytest.approx(math.sqrt(16e-14 * BAND) * 1e-6, rel=1e-6)
    assert blocks["xamp"] == pytest.approx(math.sqrt(4e-14 * BAND) * 1e-6, rel=1e-6)
    assert blocks["xr1a"] == pytest.approx(math.sqrt(4e-14 * BAND) * 1e-6, rel=1e-6)
    assert blocks["bench"] == pytest.approx(math.sqrt(1e-14 * BAND) * 1e-6, rel=1e-6)
    assert resistors == pytest.approx(math.sqrt(4e-14 * BAND) * 1e-6, rel=1e-6)


def test_noise_reads_the_canned_file(monkeypatch, tmp_path):
    noise_case(monkeypatch, tmp_path)
    shutil.copy(os.path.join(CASES, "noise.dat"), tmp_path / "noise.dat")
    assert bench.noise_figures(1, 40, 1.8, 2.0e-6)[0] == pytest.approx(0.49975e-9, rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("Using SPARSE 1.3", "Using KLU"),
    lambda log: log.replace("Using SPARSE 1.3 as Direct Linear Solver", "Direct Linear Solver"),
    lambda log: log + "Using KLU as Direct Linear Solver\n",
    lambda log: log.replace("current1 = 2.000000e-06\n", ""),
    lambda log: log.replace("current1 = 2.000000e-06", "current1 = 2.200000e-06"),
    lambda log: log.replace("current1 = 2.000000e-06", "current1 = 1.800000e-06"),
    lambda log: log.replace("current1 = 2.000000e-06", "current1 = 2.000000e-06\ncurrent1 = 2.000000e-06"),
])
def test_noise_rejects_log(monkeypatch, tmp_path, edit):
    noise_case(monkeypatch, tmp_path, log=edit)
    with pytest.raises(bench.SimulationError):
        bench.noise_figures(1, 40, 1.8, 2.0e-6)


@pytest.mark.parametrize("change", [
    {"drop": ["onoise_r.xdut.xopen.xr1a.xrf0.rbody_thermal"]},
    {"replace": ("onoise_r.xdut.xopen.xr1a.xrf0.rbody_thermal", "0.0")},
    {"drop": ["onoise.m.xdut.xopen.xamp.xm3.msky130_fd_pr__pfet_01v8"]},
    {"replace": ("onoise_spectrum", "5.1e-07")},
    {"replace": ("onoise.m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8", "4.1e-07")},
    {"drop": ["onoise_spectrum"]},
    {"replace": ("onoise_spectrum", "nan")},
    {"replace": ("onoise_spectrum", "5.0e-O7")},
    {"rows": slice(0, 3)},
    {"rows": slice(1, 4)},
    {"rows": slice(0, 0)},
])
def test_noise_rejects_table(monkeypatch, tmp_path, change):
    noise_case(monkeypatch, tmp_path, **change)
    with pytest.raises(bench.SimulationError):
        bench.noise_figures(1, 40, 1.8, 2.0e-6)


def test_noise_without_table_fails(monkeypatch, tmp_path):
    noise_case(monkeypatch, tmp_path)
    os.remove(tmp_path / "noise.dat")
    with pytest.raises(bench.SimulationError):
        bench.noise_figures(1, 40, 1.8, 2.0e-6)


# amplifier offset reader

SUPPLY_POINTS = bench.conditions(1.8)


def offset_output(skip=None, **changes):
    lines = ["Circuit: alfbiasref model: amplifier offset at its operating points"]
    for index, (temp, supply) in enumerate(SUPPLY_POINTS):
        for level in range(len(bench.OFFSET_LEVELS)):
            values = {"offset": 1e-3 * (level + 1), "active": 0.0, "thermometer": 1 + 0.01 * (temp - 27),
                      "supply": supply, "balance": 1e-4}
            if (index, level) == (3, 1):
                values.update(changes)
            lines += [f"@point {index} {level}"] + [f"{name} = {value:.6e}" for name, value in values.items()
                                                    if not (name == skip and (index, level) == (3, 1))]
    return "\n".join(lines + ["@done"])


def offset_case(monkeypatch, output):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(bench, "run", lambda name, lines: output)
    levels = [[(1.0, 0.4)] * 3 for _ in SUPPLY_POINTS]
    currents = [[1.2e-6, 2.0e-6, 3.0e-6] for _ in SUPPLY_POINTS]
    return bench.offset_tables(SUPPLY_POINTS, levels, currents)


def test_offset_tables(monkeypatch):
    tables = offset_case(monkeypatch, offset_output())
    assert len(tables) == len(SUPPLY_POINTS)
    assert tables[3].at(2.0e-6) == pytest.approx(2e-3)
    assert tables[3].at(2.5e-6) == pytest.approx(2.5e-3)


@pytest.mark.parametrize("output", [
    offset_output(skip="offset"),
    offset_output(skip="active"),
    offset_output(skip="supply"),
    offset_output(active=1.8),
    offset_output(thermometer=1.02),
    offset_output(supply=1.62),
    offset_output(balance=0.02),
    offset_output(balance=-0.02),
    offset_output().replace("@point 3 1", "@point 3 7"),
])
def test_offset_tables_reject(monkeypatch, output):
    with pytest.raises(bench.SimulationError):
        offset_case(monkeypatch, output)


# temperatures and supplies of the block runs

@pytest.mark.parametrize("supply, extra", [
    (1.8, [(27.0, 1.62), (27.0, 1.98)]),
    (1.62, [(27.0, 1.8), (27.0, 1.98)]),
    (1.98, [(27.0, 1.8), (27.0, 1.62)]),
])
def test_conditions(supply, extra):
    points = bench.conditions(supply)
    assert points[:len(bench.TEMPERATURES)] == [(temp, supply) for temp in bench.TEMPERATURES]
    assert points[len(bench.TEMPERATURES):] == extra
    assert len(set(points)) == len(points)


def test_condition_loop_sets_supply_before_reset():
    lines = bench.condition_loop([(27.0, 1.62), (110.0, 1.98)], "op", [("core", ["v(vdd)"])])
    first = lines.index("alterparam vdd=1.62")
    assert lines[first:first + 4] == ["alterparam vdd=1.62", "reset", "option temp=27.0", "op"]
    assert "wrdata core1.dat v(vdd)" in lines
    assert lines.index("alterparam vdd=1.98") > lines.index("wrdata core0.dat v(vdd)")


def test_check_supply():
    bench.check_supply("deck", [1.62, 1.62], 1.62)
    with pytest.raises(bench.SimulationError):
        bench.check_supply("deck", [1.8], 1.62)


@pytest.mark.parametrize("currents, expected", [
    ({1.8: 2.0e-6, 1.62: 1.99e-6, 1.98: 2.004e-6}, 0.5),
    ({1.8: 2.0e-6, 1.62: 2.004e-6, 1.98: 1.99e-6}, 0.5),
    ({1.8: 2.0e-6, 1.62: 2.0e-6, 1.98: 2.0e-6}, 0.0),
    ({1.8: 1.0e-6, 1.62: 2.0e-6, 1.98: 1.0e-6}, 100.0),
])
def test_supply_pct(currents, expected):
    assert bench.supply_pct(currents) == pytest.approx(expected, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("currents", [
    {1.8: 2.0e-6, 1.62: 2.0e-6},
    {1.62: 2.0e-6, 1.98: 2.0e-6},
    {1.8: 0.0, 1.62: 2.0e-6, 1.98: 2.0e-6},
    {1.8: 2.0e-6, 1.62: float("nan"), 1.98: 2.0e-6},
])
def test_supply_pct_fails(currents):
    with pytest.raises(ModelError):
        bench.supply_pct(currents)


# block mismatch reader

def unit_vector(harmonic, sine=False):
    """A zero-mean series over the instances with a sample sigma of exactly 1, orthogonal to every other harmonic."""
    count = bench.MISMATCH_SAMPLES
    wave = math.sin if sine else math.cos
    return [wave(2 * math.pi * harmonic * index / count) * math.sqrt((count - 1) / (count / 2))
            for index in range(count)]


U, V, W, X = unit_vector(1), unit_vector(1, sine=True), unit_vector(2), unit_vector(2, sine=True)
MISMATCH_MEANS = {"dt0": 0.4, "bank": 0.33, "p1": 2e-6, "p2": 2e-6, "out1": 2e-6, "out2": 2e-6, "offset": 0.0,
                  "r1a": 4e5, "r1b": 4e5, "r2": 7e4}

# p2, out1 and out2 move on their own, and p1 with both ratios; shifts are absolute, scales relative
SIGMA_P1, SIGMA_P2, SIGMA_OUT = 2e-4, 2e-4, 1e-4
MISMATCH_SERIES = {
    "dt0": [1e-3 * value for value in U], "bank": [2e-3 * value for value in V],
    "p1": [SIGMA_P1 * value for value in U], "p2": [SIGMA_P2 * value for value in V],
    "out1": [SIGMA_OUT * value for value in W], "out2": [SIGMA_OUT * value for value in X],
    "offset": [5e-4 * value for value in W],
    "r1a": [1e-2 * value for value in U], "r1b": [1e-2 * value for value in V], "r2": [2e-2 * value for value in W],
}
SHIFTS = {"dt0", "bank", "offset"}


def mismatch_output(group, edit=None, thermometer=1.0):
    names = bench.MISMATCH_GROUPS[group][1]
    lines = [f"thermometer = {thermometer:.6e}"]
    for index in range(bench.MISMATCH_SAMPLES):
        for name in names:
            mean, deviation = MISMATCH_MEANS[name], MISMATCH_SERIES[name][index]
            value = mean + deviation if name in SHIFTS else mean * (1 + deviation)
            lines.append(f"{name}_{index} = {value:.12e}")
    output = "\n".join(lines + ["@done"])
    return edit(output) if edit else output


def mismatch_case(monkeypatch, edits=None):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    edits = edits or {}
    monkeypatch.setattr(bench, "run", lambda name, lines: mismatch_output(name.split("_")[-1], edits.get(name)))
    point = alf.Point(2e-6, 0.4, 0.4, 0.33, 1.0, 2e-6, 2e-6)
    return bench.mismatch_values(point, (1e-6, 1e-6), 1, 41)


def test_mismatch_values(monkeypatch):
    values = mismatch_case(monkeypatch)
    assert set(values) == set(MISMATCH_MEANS)
    assert all(len(data) == bench.MISMATCH_SAMPLES for data in values.values())
    assert values["dt0"][0] == pytest.approx(0.4 + 1e-3 * U[0], rel=1e-12)
    assert values["r2"][5] == pytest.approx(7e4 * (1 + 2e-2 * W[5]), rel=1e-12)


def test_mismatch_deviations(monkeypatch):
    deviations = bench.mismatch_deviations(mismatch_case(monkeypatch))
    terms = {term for group in deviations.values() for term in group}
    assert terms == set(alf.MISMATCH_TERMS)
    expected = {"dtmos_dt0": 1e-3, "dtmos_bank": 2e-3, "resistor_r1a": 1e-2, "resistor_r1b": 1e-2,
                "resistor_r2": 2e-2, "mirror_p2": math.hypot(SIGMA_P1, SIGMA_P2),
                "mirror_out1": math.hypot(SIGMA_P1, SIGMA_OUT), "amplifier_offset": 5e-4}
    for group in deviations.values():
        for term, series in group.items():
            assert alf.sample_sigma(series) == pytest.approx(expected[term], rel=1e-3), term


def test_mirror_terms_summed_per_instance(monkeypatch):
    # both ratios carry P1's deviation: correlation 1 / sqrt(2 x 1.25), as in the design with copies
    # of four times the pair's area
    mirror = bench.mismatch_deviations(mismatch_case(monkeypatch))["mirror"]
    correlation = float(np.corrcoef(mirror["mirror_p2"], mirror["mirror_out1"])[0, 1])
    assert correlation == pytest.approx(1 / math.sqrt(2.5), rel=1e-3)
    slopes = {"mirror_p2": 0.8, "mirror_out1": 1.0}
    analytic = math.sqrt((0.8 * SIGMA_P2) ** 2 + SIGMA_OUT ** 2 + (1.8 * SIGMA_P1) ** 2)
    separate = math.sqrt((0.8 * math.hypot(SIGMA_P1, SIGMA_P2)) ** 2 + math.hypot(SIGMA_P1, SIGMA_OUT) ** 2)
    assert alf.sample_sigma(alf.instance_errors(slopes, mirror)) == pytest.approx(analytic, rel=1e-3)
    assert alf.independent_sum(slopes, mirror) == pytest.approx(separate, rel=1e-3)
    assert analytic / separate == pytest.approx(1.2777, rel=1e-3)


def test_copy_deviations(monkeypatch):
    copies = bench.copy_deviations(mismatch_case(monkeypatch))
    assert alf.sample_sigma(copies) == pytest.approx(math.hypot(SIGMA_OUT, SIGMA_OUT) / 2, rel=1e-3)
    assert copies[0] == pytest.approx(SIGMA_OUT * (W[0] - X[0]) / 2, rel=1e-3)


@pytest.mark.parametrize("name, edit", [
    ("model_mismatch_units", lambda output: output.replace("dt0_7 = ", "dt0_77 = ")),
    ("model_mismatch_pair", lambda output: output + "\np2_3 = 2.0e-06"),
    ("model_mismatch_pair", lambda output: output.replace("out2_4 = ", "out2_4 = -")),
    ("model_mismatch_pair", lambda output: output.replace("p1_5 = ", "p1_5 = 0.0\nignored = ")),
    ("model_mismatch_chains", lambda output: output.replace("r2_0 = ", "r2_0 = nan\nignored = ")),
    ("model_mismatch_chains", lambda output: output.replace("thermometer = 1.000000e+00", "thermometer = 1.0002")),
    ("model_mismatch_chains", lambda output: output.replace("thermometer = 1.000000e+00\n", "")),
    ("model_mismatch_amplifier", lambda output: output.replace("offset_29 = ", "offset_29 : ")),
])
def test_mismatch_values_reject(monkeypatch, name, edit):
    with pytest.raises(bench.SimulationError):
        mismatch_case(monkeypatch, {name: edit})


def test_mismatch_deck_runs_at_room_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    point = alf.Point(2e-6, 0.41, 0.409, 0.34, 1.0, 2e-6, 2e-6)
    lines, names = bench.mismatch_deck("chains", point, (1e-6, 1e-6), 1, 41)
    assert lines.index(".temp 27.0") < lines.index(".control") < lines.index("op")
    assert "reset" not in lines
    assert "vtop top 0 0.409000" in lines and "vbottom bottom 0 0.340000" in lines
    assert len(names) == 3 * bench.MISMATCH_SAMPLES


# per-instance sums and sampling error

@pytest.mark.parametrize("correlation", [0.62, -0.62, 0.0])
@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0), (1.0, -0.5)])
def test_instance_errors_keep_correlation(correlation, first, second):
    spread_a, spread_b = 2e-3, 3e-3
    shared = math.sqrt(1 - correlation ** 2)
    deviations = {"a": [spread_a * value for value in U],
                  "b": [spread_b * (correlation * u + shared * v) for u, v in zip(U, V)]}
    slopes = {"a": first, "b": second}
    joint = alf.sample_sigma(alf.instance_errors(slopes, deviations))
    analytic = math.sqrt((first * spread_a) ** 2 + (second * spread_b) ** 2
                         + 2 * correlation * first * second * spread_a * spread_b)
    separate = math.hypot(first * spread_a, second * spread_b)
    assert joint == pytest.approx(analytic, rel=1e-9)
    assert alf.independent_sum(slopes, deviations) == pytest.approx(separate, rel=1e-9)
    if correlation:
        assert abs(joint / separate - 1) > 0.05


def test_instance_errors_sum_each_instance():
    errors = alf.instance_errors({"a": 2.0, "b": -1.0}, {"a": [1.0, 2.0, 3.0], "b": [0.5, 0.0, 4.0]})
    assert errors == [1.5, 4.0, 2.0]


@pytest.mark.parametrize("slopes, deviations", [
    ({"a": 1.0}, {}),
    ({"a": 1.0}, {"a": [1.0, 2.0], "b": [1.0, 2.0]}),
    ({"a": 1.0, "b": 1.0}, {"a": [1.0, 2.0], "b": [1.0, 2.0, 3.0]}),
])
def test_instance_errors_fail(slopes, deviations):
    with pytest.raises(ModelError):
        alf.instance_errors(slopes, deviations)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0], math.sqrt(2)), ([3.0, 1.0], math.sqrt(2)),
                                              (U, 1.0), ([2.0, 2.0, 2.0], 0.0)])
def test_sample_sigma(values, expected):
    assert alf.sample_sigma(values) == pytest.approx(expected, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_sample_sigma_fails(values):
    with pytest.raises(ModelError):
        alf.sample_sigma(values)


@pytest.mark.parametrize("probability, freedom, expected", [
    # chi-square tables, and the median of two degrees of freedom, 2 ln 2
    (0.025, 29, 16.0471), (0.975, 29, 45.7223), (0.05, 29, 17.7084), (0.95, 29, 42.5570),
    (0.025, 9, 2.70039), (0.975, 9, 19.0228), (0.975, 1, 5.02389), (0.5, 2, 2 * math.log(2)),
])
def test_chi_square_quantile(probability, freedom, expected):
    assert alf.chi_square_quantile(probability, freedom) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("probability, freedom", [(0.0, 29), (1.0, 29), (-0.1, 29), (0.5, 0)])
def test_chi_square_quantile_fails(probability, freedom):
    with pytest.raises(ModelError):
        alf.chi_square_quantile(probability, freedom)


def test_sigma_bounds_of_thirty_samples():
    low, high = alf.sigma_bounds(1.0, 30, 0.95)
    assert low == pytest.approx(math.sqrt(29 / 45.7223), rel=1e-4)
    assert high == pytest.approx(math.sqrt(29 / 16.0471), rel=1e-4)
    assert 0.79 < low < 0.80 and 1.34 < high < 1.35
    scaled = alf.sigma_bounds(0.3, 30, 0.95)
    assert scaled == pytest.approx((0.3 * low, 0.3 * high), rel=1e-12)
    narrow = alf.sigma_bounds(1.0, 30, 0.90)
    assert low < narrow[0] < 1 < narrow[1] < high


def test_sigma_bounds_of_one_sample_fail():
    with pytest.raises(ModelError):
        alf.sigma_bounds(1.0, 1)


def test_bounded_figures():
    figures = dict(bench.bounded("copy_sigma_pct", 0.2))
    assert figures["copy_sigma_pct"] == 0.2
    assert figures["copy_sigma_low_pct"] == pytest.approx(0.2 * math.sqrt(29 / 45.7223), rel=1e-4)
    assert figures["copy_sigma_high_pct"] == pytest.approx(0.2 * math.sqrt(29 / 16.0471), rel=1e-4)


@pytest.mark.parametrize("terms, expected", [((0.5, 0.1, 0.3, 0.4), 2.1), ((0.1, 0.5, 0.4, 0.3), 2.1),
                                             ((0.0, 0.0, 0.2, 0.0), 0.6)])
def test_trimmed_worst(terms, expected):
    assert alf.trimmed_worst(*terms) == pytest.approx(expected, rel=1e-12)
