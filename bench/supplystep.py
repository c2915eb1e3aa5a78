import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import settle_time  # noqa: E402
from postrun import run_folder  # noqa: E402
from powerup import read_table  # noqa: E402

# supplystep.dat is wrdata output with wr_singlescale: time, v(vdd), and the two output currents
# (A, positive when sourced). The step's edges are found on v(vdd) itself.

BAND = 0.01
SETTLED_SPAN = 2e-6


def edges(times, supply):
    """Start of the supply's step up and of its step back down, in s.

    Each edge is found where the supply crosses halfway, then traced back to the last sample that
    still lay within a hundredth of the step of the level 100 ns before."""
    rest = supply[0]
    step = max(supply) - rest
    if step < 0.05:
        raise ValueError(f"no supply step: {rest:.4g} V to {rest + step:.4g} V")
    half = rest + step / 2
    rising = next((index for index in range(1, len(times)) if supply[index - 1] < half <= supply[index]), None)
    if rising is None:
        raise ValueError("the supply never rises through half its step")
    falling = next((index for index in range(rising, len(times)) if supply[index - 1] >= half > supply[index]), None)
    if falling is None:
        raise ValueError("the supply never falls back through half its step")

    starts = []
    for crossing in (rising, falling):
        before = next((index for index in range(crossing, -1, -1) if times[index] <= times[crossing] - 100e-9), 0)
        level = supply[before]
        index = crossing
        while index > before and abs(supply[index] - level) >= step / 100:
            index -= 1
        starts.append(times[index])
    return tuple(starts)


def windows(times, supply):
    """(start, end) of the time after each edge, end None for the run's last sample."""
    rise, fall = edges(times, supply)
    return [(rise, fall), (fall, None)]


def inside(times, start, end):
    return [index for index, time in enumerate(times) if start <= time and (end is None or time < end)]


def settled_value(times, current, start, end):
    """Mean of the last 2 us of the window after an edge."""
    window = inside(times, start, end)
    if len(window) < 2 or times[window[-1]] - times[window[0]] < 2 * SETTLED_SPAN:
        raise ValueError(f"too few samples from {start} to {end}")
    tail = [current[index] for index in window if times[index] >= times[window[-1]] - SETTLED_SPAN]
    settled = sum(tail) / len(tail)
    if settled <= 0:
        raise ValueError(f"settled current is not positive: {settled}")
    return settled


def edge_figures(times, current, start, end):
    """Largest deviation from the settled value (percent) and time to stay within 1 % after start (us)."""
    settled = settled_value(times, current, start, end)
    window = inside(times, start, end)
    span = [times[index] for index in window]
    values = [current[index] for index in window]
    peak = max(abs(value - settled) for value in values) / settled * 100
    settle = settle_time(span, values, settled, span[0], BAND)
    if settle is None:
        settle = span[-1] - span[0]
    return peak, settle * 1e6


def figures(text):
    times, supply, *outputs = read_table(text, 4, "supplystep.dat")
    result = {"peak_pct": [], "settle_us": []}
    for current in outputs:
        for start, end in windows(times, supply):
            peak, settle = edge_figures(times, current, start, end)
            result["peak_pct"].append(peak)
            result["settle_us"].append(settle)
    return result


def main():
    directory = run_folder("supplystep")
    try:
        with open(os.path.join(directory, "supplystep.dat")) as handle:
            result = figures(handle.read())
    except (OSError, ValueError) as error:
        print(f"supplystep: {error}", file=sys.stderr)
        sys.exit(1)
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
