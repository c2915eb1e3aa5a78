import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SEARCH_SUPPLY = 1.8
ROOM = 27.0
HOT = 85.0
BANKS = range(4)
CANDIDATE_SPREAD = 2
TC_TEMPERATURES = (-20.0, -5.0, 10.0, 27.0, 40.0, 55.0, 70.0, 85.0, 100.0, 110.0)
PINS = ("bank0", "bank1", "mag0", "mag1", "mag2", "mag3", "mag4", "mag5")

# below this the reference sits in its zero-current state
FLOOR_CURRENT = 0.2e-6

# an operating point with the start-up's active node between these fractions of the supply is the
# latch's unstable middle, which a transient leaves; such points are rerun from a power-up too
UNDECIDED = (0.1, 0.9)

# power-up rerun, judged over its last 10 us
RAMP = "1u"
POWERUP_SPAN = "60u"
POWERUP_WINDOW = "50u"
POWERUP_STEP = "0.1u"

SAVED = "save vmeas1#branch vmeas2#branch src nthermometer " + " ".join(f"l{pin}" for pin in PINS)

TEMPERATURE_TOLERANCE = 0.01
LEVEL_TOLERANCE = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
POINT_LINE = re.compile(r"^@point (\d+)$")
# kit warnings (IKR too small) and recovered gmin or source stepping are not trouble,
# and a failed op leaves no vectors, so its let lines report errors. a transient operating
# point is trouble too, because it lands near but not on the dc solution
TROUBLE = re.compile(r"error|abort|timestep too small|not available|no such|cannot|can't|transient op",
                     re.IGNORECASE)

# a zero step deselects the transient fallback, and the setting outlives reset. note that
# optran 0 0 0 100n 10u 0 does the opposite: run after reset it skips newton, gmin and source
# stepping and takes every point from the transient
NO_TRANSIENT_OP = "optran 1 1 1 0 10u 0"

# an operating point that ngspice cannot solve leaves these lines and no vectors; such a point
# is taken from a power-up instead, and any other error still fails the session
DC_FAILED = re.compile(r"^DC solution failed")
OP_FAILED = "Error: The operating point could not be simulated successfully."
OP_ABORTED = "op simulation(s) aborted"
MISSING_VECTOR = re.compile(r"^(?:Warning from checkvalid: vector (\S+) is not available or has zero length\."
                            r"|Error: RHS \"[a-z]+\(([^)]+)\)\" invalid)$")

OP_NAMES = ("current1", "current2", "active")
WINDOW_NAMES = ("current1", "current2", "low1", "high1", "low2", "high2")

# a point measured in two sessions must agree, which also shows that they drew one mismatch
REPEAT_TOLERANCE = 1e-4

Point = namedtuple("Point", "bank mag temp supply")


class SimulationError(Exception):
    pass


def thermometer_celsius(volts):
    """Temperature that the decks' thermometer resistor reads, 1 V at 27 C and 1 %/C."""
    return ROOM + (volts - 1) * 100


def require_environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def pin_levels(point):
    bits = [point.bank & 1, point.bank >> 1] + [(point.mag >> bit) & 1 for bit in range(6)]
    return {pin: point.supply * bit for pin, bit in zip(PINS, bits)}


def testbench(title, powerup):
    root = os.getcwd()
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/netlist/alfbiasref.spice",
        f".include {root}/bench/fixture.spice",
        "",
    ]

    # supply and trim pins
    if powerup:
        # ramp levels are parameters, set by alterparam before each reset
        lines.append(".param level_supply={vdd}")
        lines.append(f"vsupply src 0 pwl(0 0 {RAMP} {{level_supply}})")
        for pin in PINS:
            lines.append(f".param level_{pin}=0")
            lines.append(f"v{pin} l{pin} 0 pwl(0 0 {RAMP} {{level_{pin}}})")
    else:
        lines.append("vsupply src 0 dc {vdd}")
        lines.extend(f"v{pin} l{pin} 0 dc 0" for pin in PINS)
    lines.append("xsupply src vdd supply_rc")
    lines.extend(f"xp{pin} l{pin} {pin} pin_drive" for pin in PINS)
    lines.append("xppd 0 pd pin_drive")

    # loads
    lines += [
        "vmeas1 iout1 l1 dc 0",
        "xload1 l1 0 load_mirror",
        "vmeas2 iout2 l2 dc 0",
        "xload2 l2 0 load_mirror",
        "",
    ]

    # thermometer: 1 mA into 1 kohm at 1%/C reads 1 V at 27 C
    lines += [
        ".model thermometer_res r (tc1=0.01 tnom=27)",
        "ithermometer 0 nthermometer dc 1m",
        "rthermometer nthermometer 0 1k thermometer_res",
        "",
        "xdut vdd 0 iout1 iout2 " + " ".join(PINS) + " pd alfbiasref",
        "",
    ]
    return lines


def control(points, powerup):
    # gear: trapezoidal integration rings in the source currents of this quiet circuit
    lines = [".options method=gear", ".control", "set num_threads=1", "set numdgt=10", NO_TRANSIENT_OP]
    for index, point in enumerate(points):
        levels = pin_levels(point)
        lines.append("")

        # option temp must follow reset, or the devices keep the old temperature
        if powerup:
            lines.append(f"alterparam level_supply={point.supply}")
            lines.extend(f"alterparam level_{pin}={level}" for pin, level in levels.items())
            lines += ["reset", f"option temp={point.temp}", SAVED,
                      f"tran {POWERUP_STEP} {POWERUP_SPAN} {POWERUP_WINDOW} {POWERUP_STEP}"]
            last = "[length(v(src))-1]"
        else:
            lines += ["reset", f"option temp={point.temp}", f"alter vsupply dc={point.supply}"]
            lines.extend(f"alter v{pin} dc={level}" for pin, level in levels.items())
            lines.append("op")
            last = ""

        lines.append(f"echo @point {index}")
        lines += [
            f"let current1 = i(vmeas1){last}",
            f"let current2 = i(vmeas2){last}",
            f"let supply = v(src){last}",
            f"let thermometer = v(nthermometer){last}",
        ]
        if not powerup:
            lines.append("let active = v(xdut.xopen.active)")
        lines.extend(f"let level_{pin} = v(l{pin}){last}" for pin in PINS)
        names = OP_NAMES
        if powerup:
            lines += [
                "let low1 = vecmin(i(vmeas1))",
                "let high1 = vecmax(i(vmeas1))",
                "let low2 = vecmin(i(vmeas2))",
                "let high2 = vecmax(i(vmeas2))",
            ]
            names = WINDOW_NAMES
        lines.append(f"print {' '.join(names)} supply thermometer " + " ".join(f"level_{pin}" for pin in PINS))
        lines.append("destroy all")
    lines += ["", "echo @done", ".endc", ".end"]
    return lines


def read_vectors():
    """Vectors that a session's points read, by the names ngspice's errors give them."""
    return {"vmeas1#branch", "vmeas2#branch", "vmeas1", "vmeas2", "src", "nthermometer", "xdut.xopen.active",
            *(f"l{pin}" for pin in PINS), *OP_NAMES, "supply", "thermometer", *(f"level_{pin}" for pin in PINS)}


def explained_by_failed_op(line):
    """True for the lines that a failed operating point leaves, naming only vectors the deck reads."""
    if line in (OP_FAILED, OP_ABORTED):
        return True
    match = MISSING_VECTOR.match(line)
    return bool(match) and (match.group(1) or match.group(2)) in read_vectors()


def parse(output, points, names=OP_NAMES):
    """Measured values of every point as dicts, checked against the temperature, supply and pin levels asked for.
    In an operating-point session a point that ngspice could not solve reads None."""
    failed = set()
    solve_failed = False
    count = 0
    for line in output.splitlines():
        line = line.strip()
        match = POINT_LINE.match(line)
        if DC_FAILED.match(line):
            solve_failed = True
        elif match:
            if int(match.group(1)) != count:
                raise SimulationError(f"point {match.group(1)} out of order")
            if solve_failed:
                failed.add(count)
            solve_failed = False
            count += 1
        elif line == "@done":
            break

    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if failed and names == OP_NAMES:
        unsolved = trouble.count(OP_FAILED)
        if unsolved != len(failed):
            raise SimulationError(f"{len(failed)} unsolved points but {unsolved} operating point errors")
        trouble = [line for line in trouble if not explained_by_failed_op(line)]
    if trouble:
        raise SimulationError("ngspice reported: " + " | ".join(trouble[:5]))

    blocks = []
    for line in output.splitlines():
        line = line.strip()
        match = POINT_LINE.match(line)
        if match:
            blocks.append({})
        elif line == "@done":
            break
        elif blocks and (match := VALUE_LINE.match(line)):
            name, value = match.group(1), float(match.group(2))
            if name in blocks[-1] or not math.isfinite(value):
                raise SimulationError(f"point {len(blocks) - 1}: bad or repeated {name}")
            blocks[-1][name] = value
    else:
        raise SimulationError("session did not reach its end")
    if len(blocks) != len(points):
        raise SimulationError(f"{len(blocks)} of {len(points)} points printed")

    results = []
    for index, (block, point) in enumerate(zip(blocks, points)):
        if index in failed:
            if block:
                raise SimulationError(f"point {index}: values printed after its operating point failed")
            results.append(None)
            continue
        expected = {"supply": point.supply}
        expected.update((f"level_{pin}", level) for pin, level in pin_levels(point).items())
        wanted = {*names, "thermometer", *expected}
        if set(block) != wanted:
            raise SimulationError(f"point {index}: missing {sorted(wanted - set(block))}, "
                                  f"unexpected {sorted(set(block) - wanted)}")
        for name, level in expected.items():
            if abs(block[name] - level) > LEVEL_TOLERANCE:
                raise SimulationError(f"point {index}: {name} {block[name]} instead of {level}")
        temperature = thermometer_celsius(block["thermometer"])
        if abs(temperature - point.temp) > TEMPERATURE_TOLERANCE:
            raise SimulationError(f"point {index}: ran at {temperature:.3f} C instead of {point.temp} C")
        results.append({name: block[name] for name in names})
    return results


def run_deck(name, lines):
    """ngspice's output for a deck written to the run folder, with the log kept beside it."""
    directory = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    completed = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(output)
    if completed.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {completed.returncode}")
    return output


def run_session(name, title, points, powerup):
    output = run_deck(name, testbench(title, powerup) + control(points, powerup))
    try:
        return parse(output, points, WINDOW_NAMES if powerup else OP_NAMES)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None


def undecided(active, supply):
    """True where the start-up's active node sits in the middle of the supply."""
    return UNDECIDED[0] * supply < active < UNDECIDED[1] * supply


class Bench:
    """Output currents of every point, rerunning from a supply ramp the points at zero current and
    those whose start-up sits between acting and released."""

    def __init__(self, session=run_session):
        self.session = session
        self.reruns = 0
        self.unsettled = 0
        self.unsolved = 0

    def __call__(self, name, title, points):
        values = self.session(name, title, points, powerup=False)
        results = [None if value is None else (value["current1"], value["current2"]) for value in values]
        low = [index for index, (currents, value, point) in enumerate(zip(results, values, points))
               if value is None or min(currents) < FLOOR_CURRENT or undecided(value["active"], point.supply)]
        for index in low:
            if values[index] is None:
                self.unsolved += 1
                print(f"trim: {name} point {index} {points[index]} has no operating point, "
                      "taken from a power-up", file=sys.stderr)
        if low:
            reruns = self.session(f"{name}_powerup", f"{title}, power-up reruns",
                                  [points[index] for index in low], powerup=True)
            for index, value in zip(low, reruns):
                ratio = measure.chain_ratio(points[index].mag)
                settled = all(measure.powerup_settled(value[f"current{output}"], value[f"low{output}"],
                                                      value[f"high{output}"], ratio)
                              for output in (1, 2))
                if not settled:
                    self.unsettled += 1
                    print(f"trim: {name} point {index} {points[index]} has not settled: {value}", file=sys.stderr)
                results[index] = (value["current1"], value["current2"])
            self.reruns += len(low)
        return results


def mean_output(currents):
    """Mean of the two output currents of a point, which the search trims."""
    current1, current2 = currents
    return (current1 + current2) / 2


def search(simulate, corner_supply, chord_target=measure.CHORD_TARGET):
    """Trim figures, with simulate(name, title, points) giving both output currents of every point."""
    figures = []

    # the mean of both outputs is trimmed, so the copy mismatch between them splits evenly

    # bank estimates at the nominal magnitude
    points = [Point(bank, measure.NOMINAL_CODE, ROOM, SEARCH_SUPPLY) for bank in BANKS]
    results = simulate("trim_nominal", "alfbiasref trim search, nominal magnitude", points)
    estimates = {point.bank: measure.magnitude_estimate(mean_output(currents))
                 for point, currents in zip(points, results)}

    # chord of each bank at its estimate
    points = [Point(bank, estimates[bank], temp, SEARCH_SUPPLY) for bank in BANKS for temp in (ROOM, HOT)]
    results = simulate("trim_chord", "alfbiasref trim search, bank chords", points)
    currents = {(point.bank, point.temp): mean_output(pair) for point, pair in zip(points, results)}
    chords = {bank: measure.chord_ppm(currents[bank, ROOM], currents[bank, HOT]) for bank in BANKS}
    bank = measure.pick_bank(chords, chord_target)
    figures += [(f"chord_ppm_bank{code}", chords[code]) for code in BANKS]

    # magnitude around the estimate, widened until the currents bracket the target
    candidates = {}
    window = (max(estimates[bank] - CANDIDATE_SPREAD, 0),
              min(estimates[bank] + CANDIDATE_SPREAD, measure.CODE_COUNT - 1))
    for session in range(measure.CODE_COUNT):
        if window is None:
            break
        points = [Point(bank, code, ROOM, SEARCH_SUPPLY) for code in range(window[0], window[1] + 1)
                  if code not in candidates]
        name = "trim_magnitude" if session == 0 else f"trim_magnitude{session}"
        results = simulate(name, "alfbiasref trim search, magnitude candidates", points)
        candidates.update((point.mag, mean_output(pair)) for point, pair in zip(points, results))
        window = measure.magnitude_window(candidates)
    else:
        raise SimulationError("magnitude window did not close")
    repeated = candidates[estimates[bank]]
    if abs(repeated / currents[bank, ROOM] - 1) > REPEAT_TOLERANCE:
        raise SimulationError(f"bank {bank} code {estimates[bank]}: {currents[bank, ROOM]} in the chord session, "
                              f"{repeated} in the magnitude session")
    mag = measure.pick_nearest(candidates)

    # codes held at the corner supply
    held = [Point(bank, mag, ROOM, corner_supply)]
    held += [Point(bank, mag, temp, corner_supply) for temp in TC_TEMPERATURES]
    held += [Point(bank, code, ROOM, corner_supply) for code in range(measure.CODE_COUNT)]
    results = simulate("trim_held", "alfbiasref trim search, codes held at the corner supply", held)
    output1, output2 = results[0]
    temperature_span = results[1:1 + len(TC_TEMPERATURES)]
    table = dict(enumerate(current1 for current1, _ in results[1 + len(TC_TEMPERATURES):]))

    trim = measure.trim_figures(table)
    figures += [
        ("iout_ua", output1 * 1e6),
        ("iout_ua", output2 * 1e6),
        ("tc_ppm", measure.box_tc_ppm(TC_TEMPERATURES, [current1 for current1, _ in temperature_span])),
        ("range_up_pct", trim["range_up_pct"]),
        ("range_down_pct", trim["range_down_pct"]),
        ("step_max_pct", trim["step_max_pct"]),
        ("trim_monotonic", int(trim["monotonic"])),
        ("bank_code", bank),
        ("mag_code", mag),
        ("mag_candidates", len(candidates)),
    ]
    return figures


def main():
    parser = argparse.ArgumentParser(description="alfbiasref trim search")
    parser.add_argument("--chord-target", type=float, default=measure.CHORD_TARGET,
                        help=f"chord slope in ppm/C that the bank choice aims at (default {measure.CHORD_TARGET})")
    arguments = parser.parse_args()

    try:
        require_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
        bench = Bench()
        figures = search(bench, float(os.environ["SIGNOFF_VDD"]), arguments.chord_target)
        figures += [("powerup_reruns", bench.reruns), ("powerup_unsettled", bench.unsettled),
                    ("op_unsolved", bench.unsolved)]
    except (SimulationError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

    print_figures(figures)


if __name__ == "__main__":
    main()
