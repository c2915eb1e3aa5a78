import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import settle_time  # noqa: E402

# Expected in $SIGNOFF_DIR:
# run.log holds exactly one line "i_final_op = <A>" and one line "t_start = <s>" (echo or print output).
# startup.dat is wrdata output with one vector: rows of two numbers (time in s, output-1 current in A,
# positive when sourced), optionally preceded by one header line of names (wr_vecnames).

BAND = 0.01
STALL_PENALTY_US = 1000.0

# a final current below this is the zero-current state, so the bench is failed as a stall
FLOOR_CURRENT = 0.2e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"settle: {message}", file=sys.stderr)
    sys.exit(1)


def read_log_value(text, name):
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"run.log: expected one '{name} = ' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise ValueError(f"run.log: '{name}' is not a number: {found[0]!r}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"run.log: '{name}' is not finite")
    return value


def read_waveform(text):
    times, currents = [], []
    lines = [line for line in text.splitlines() if line.strip()]
    for number, line in enumerate(lines):
        fields = line.split()
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            if number == 0:
                continue
            raise ValueError(f"startup.dat: line {number + 1} is not numeric: {line!r}")
        if len(fields) != 2:
            raise ValueError(f"startup.dat: line {number + 1} has {len(fields)} columns, expected 2")
        times.append(float(fields[0]))
        currents.append(float(fields[1]))
    if len(times) < 2:
        raise ValueError("startup.dat: fewer than two samples")
    if not all(math.isfinite(value) for value in times + currents):
        raise ValueError("startup.dat: non-finite value")
    return times, currents


def evaluate(log_text, data_text, tag=""):
    final = read_log_value(log_text, "i_final_op" + (f"_{tag}" if tag else ""))
    start = read_log_value(log_text, "t_start")
    times, currents = read_waveform(data_text)
    if not times[0] <= start < times[-1]:
        raise ValueError(f"t_start {start} lies outside the waveform")
    span_us = (times[-1] - start) * 1e6

    settled = None
    if final >= FLOOR_CURRENT:
        settled = settle_time(times, currents, final, start, BAND)
    if settled is None:
        return span_us + STALL_PENALTY_US, 1
    return settled * 1e6, 0


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        fail("SIGNOFF_DIR is not set")
    # each tag names one more run of the deck: i_final_op_TAG in run.log, startup_TAG.dat
    results = []
    try:
        with open(os.path.join(directory, "run.log")) as handle:
            log_text = handle.read()
        for tag in [""] + sys.argv[1:]:
            name = f"startup_{tag}.dat" if tag else "startup.dat"
            with open(os.path.join(directory, name)) as handle:
                results.append(evaluate(log_text, handle.read(), tag))
    except (OSError, ValueError) as error:
        fail(error)
    for settle_us, stalled in results:
        print(f"settle_us = {settle_us:.6g}")
        print(f"stalled = {stalled}")


if __name__ == "__main__":
    main()
