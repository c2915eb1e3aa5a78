import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import chain_ratio, settle_time  # noqa: E402
from powerup import peak_ratio, read_table, release_count  # noqa: E402

# Expected in $SIGNOFF_DIR:
# run.log holds exactly one line each of "i_final_op = <A>", "mag_code = <code>", "t_start = <s>" and
# "t_watch = <s>" (echo or print output), and "i_final_op_TAG = <A>" for every further run.
# startup.dat is wrdata output with one vector: rows of two numbers (time in s, output-1 current in A,
# positive when sourced), optionally preceded by one header line of names (wr_vecnames).
# active.dat is wrdata output with wr_singlescale: time, v(vdd) and the start-up's active node.

BAND = 0.01
DELAY_FRACTION = 0.05
SUPPLY_REACHED = 0.999
STALL_PENALTY_US = 1000.0

# a final current outside the function_corners window, scaled to the magnitude code, is the zero
# state or the false point, so the bench is failed as a stall
WINDOW = (1.40e-6, 2.60e-6)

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


def code_window(code):
    ratio = chain_ratio(code)
    return WINDOW[0] * ratio, WINDOW[1] * ratio


def logged_code_window(log_text):
    code = read_log_value(log_text, "mag_code")
    if code != int(code):
        raise ValueError(f"run.log: mag_code is not a whole number: {code}")
    return code_window(int(code))


def read_waveform(text):
    times, currents = read_table(text, 2, "startup.dat")
    return times, currents


def evaluate(log_text, data_text, tag=""):
    final = read_log_value(log_text, "i_final_op" + (f"_{tag}" if tag else ""))
    start = read_log_value(log_text, "t_start")
    times, currents = read_waveform(data_text)
    if not times[0] <= start < times[-1]:
        raise ValueError(f"t_start {start} lies outside the waveform")
    span_us = (times[-1] - start) * 1e6

    low, high = logged_code_window(log_text)
    settled = None
    if low <= final <= high:
        settled = settle_time(times, currents, final, start, BAND)
    if settled is None:
        return span_us + STALL_PENALTY_US, 1
    return settled * 1e6, 0


def delay_time(times, currents, supply_times, supply, final):
    """Time from the supply last reaching its final level until the output first passes 5 % of final.

    None when the output never gets there after the supply is up."""
    level = supply[-1] * SUPPLY_REACHED
    below = [index for index, value in enumerate(supply) if value < level]
    reached = supply_times[below[-1] + 1] if below else supply_times[0]
    for time, current in zip(times, currents):
        if time >= reached and current >= DELAY_FRACTION * final:
            return time - reached
    return None


def figures(log_text, data_text, active_text, tag=""):
    settle_us, stalled = evaluate(log_text, data_text, tag)
    final = read_log_value(log_text, "i_final_op" + (f"_{tag}" if tag else ""))
    watch = read_log_value(log_text, "t_watch")
    times, currents = read_waveform(data_text)
    if final <= 0:
        raise ValueError(f"final current is not positive: {final}")
    watched = [current for time, current in zip(times, currents) if time >= watch]

    supply_times, supply, active = read_table(active_text, 3, f"active_{tag}.dat" if tag else "active.dat")
    if supply[-1] <= 0:
        raise ValueError("supply does not end above zero")
    delay = delay_time(times, currents, supply_times, supply, final)
    span_us = (times[-1] - supply_times[0]) * 1e6
    return {
        "settle_us": settle_us,
        "delay_us": span_us + STALL_PENALTY_US if delay is None else delay * 1e6,
        "stalled": stalled,
        "final_ua": currents[-1] * 1e6,
        "peak_ratio": peak_ratio(watched, final),
        "releases": release_count(supply_times, supply, active, watch),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        fail("SIGNOFF_DIR is not set")
    # each tag names one more run of the deck: i_final_op_TAG in run.log, startup_TAG.dat, active_TAG.dat
    results = []
    try:
        with open(os.path.join(directory, "run.log")) as handle:
            log_text = handle.read()
        for tag in [""] + sys.argv[1:]:
            suffix = f"_{tag}" if tag else ""
            with open(os.path.join(directory, f"startup{suffix}.dat")) as handle:
                data_text = handle.read()
            with open(os.path.join(directory, f"active{suffix}.dat")) as handle:
                active_text = handle.read()
            results.append(figures(log_text, data_text, active_text, tag))
    except (OSError, ValueError) as error:
        fail(error)
    for result in results:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
