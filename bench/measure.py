import math
from collections.abc import Mapping

TARGET_CURRENT = 2.00e-6
NOMINAL_CODE = 41
CODE_COUNT = 64
CHAIN_OFFSET = 140.25
# the trimmed current is concave over temperature, so its least box coefficient comes at a
# 27 to 85 C chord near -17 ppm/C at every corner (trim notes, bank steps)
CHORD_TARGET = -17.0
CHAIN_EXPONENT = 1.06
CHORD_SPAN = 58.0

# a power-up rerun counts as settled when both outputs are flat over the last window and
# inside the function_corners window scaled by the code's share of the nominal current
SETTLE_FLATNESS = 1e-3
SETTLED_LOW = 1.40e-6
SETTLED_HIGH = 2.60e-6


def _finite(values, name):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a list of numbers") from None
    if not numbers:
        raise ValueError(f"{name}: empty")
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"{name}: non-finite value")
    return numbers


def _scalar(value, name):
    return _finite([value], name)[0]


def _positive(value, name):
    number = _scalar(value, name)
    if number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    return number


def _code_table(table, name):
    if not isinstance(table, Mapping):
        raise ValueError(f"{name}: expected a code to current mapping")
    if not table:
        raise ValueError(f"{name}: empty")
    codes = list(table)
    if not all(isinstance(code, int) and not isinstance(code, bool) for code in codes):
        raise ValueError(f"{name}: codes must be integers")
    return {code: value for code, value in zip(codes, _finite([table[code] for code in codes], name))}


def box_tc_ppm(temperatures, currents):
    temperatures = _finite(temperatures, "temperatures")
    currents = _finite(currents, "currents")
    if len(temperatures) != len(currents):
        raise ValueError("temperatures and currents differ in length")
    if len(set(temperatures)) < 2:
        raise ValueError("box tc needs at least two temperatures")

    # normalised to the plain mean of the points, not to the 27 C value
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise ValueError(f"mean current must be positive, got {mean}")
    span = max(temperatures) - min(temperatures)
    return (max(currents) - min(currents)) / (mean * span) * 1e6


def settle_time(times, values, final, start, band=0.01):
    """Time from start until values stay within band of final, or None if they never do."""
    times = _finite(times, "times")
    values = _finite(values, "values")
    final = _positive(final, "final")
    start = _scalar(start, "start")
    band = _positive(band, "band")
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times must not decrease")
    if start < times[0] or start > times[-1]:
        raise ValueError(f"start {start} lies outside the waveform")

    low = final * (1 - band)
    high = final * (1 + band)
    window = [(time, value) for time, value in zip(times, values) if time >= start]
    if not low <= window[-1][1] <= high:
        return None

    outside = [index for index, (_, value) in enumerate(window) if not low <= value <= high]
    if not outside:
        return 0.0
    last = outside[-1]
    (time_out, value_out), (time_in, value_in) = window[last], window[last + 1]

    # interpolate to the band edge that the waveform last crossed
    edge = high if value_out > high else low
    fraction = (edge - value_out) / (value_in - value_out)
    return time_out + fraction * (time_in - time_out) - start


def trim_figures(table, nominal=NOMINAL_CODE):
    """Reach, largest adjacent step (percent) and monotonic flag of a code to current table."""
    table = _code_table(table, "trim table")
    codes = sorted(table)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise ValueError("trim table must hold every code from 0 without gaps")
    if nominal not in table:
        raise ValueError(f"trim table lacks the nominal code {nominal}")
    currents = [table[code] for code in codes]
    if min(currents) <= 0:
        raise ValueError("trim table holds a non-positive current")

    steps = [(upper - lower) / lower for lower, upper in zip(currents, currents[1:])]
    return {
        "range_up_pct": (currents[-1] / table[nominal] - 1) * 100,
        "range_down_pct": (1 - currents[0] / table[nominal]) * 100,
        "step_max_pct": max(abs(step) for step in steps) * 100,
        "monotonic": all(step > 0 for step in steps),
    }


def magnitude_estimate(current, code=NOMINAL_CODE, target=TARGET_CURRENT,
                       offset=CHAIN_OFFSET, exponent=CHAIN_EXPONENT, count=CODE_COUNT):
    """Magnitude code for target current from one measured code, by I ~ (offset - code)^-exponent."""
    current = _positive(current, "current")
    target = _positive(target, "target")
    exponent = _positive(exponent, "exponent")
    if not isinstance(code, int) or not 0 <= code < count:
        raise ValueError(f"code {code} out of range")

    resistance = (offset - code) * (current / target) ** (1 / exponent)
    estimate = round(offset - resistance)
    return min(max(estimate, 0), count - 1)


def chord_ppm(current_cold, current_hot, span=CHORD_SPAN):
    """Signed slope in ppm/C between 27 C and 85 C, against the 27 C current."""
    current_cold = _positive(current_cold, "27 C current")
    current_hot = _scalar(current_hot, "85 C current")
    span = _positive(span, "span")
    return (current_hot - current_cold) / (current_cold * span) * 1e6


def pick_bank(chords, target=0.0):
    """Bank code whose chord lies nearest target; the lower code wins a tie."""
    chords = _code_table(chords, "chords")
    target = _scalar(target, "target chord")
    return min(sorted(chords), key=lambda bank: abs(chords[bank] - target))


def pick_nearest(candidates, target=TARGET_CURRENT):
    """Code whose current lies nearest target; the lower code wins a tie."""
    candidates = _code_table(candidates, "candidates")
    target = _positive(target, "target")
    return min(sorted(candidates), key=lambda code: abs(candidates[code] - target))


def chain_ratio(code, nominal=NOMINAL_CODE, offset=CHAIN_OFFSET, exponent=CHAIN_EXPONENT, count=CODE_COUNT):
    """Expected current of a magnitude code against the nominal code's, by I ~ (offset - code)^-exponent."""
    for value in (code, nominal):
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < count:
            raise ValueError(f"code {value} out of range")
    return ((offset - nominal) / (offset - code)) ** _positive(exponent, "exponent")


def powerup_settled(final, low, high, ratio, flatness=SETTLE_FLATNESS,
                    window=(SETTLED_LOW, SETTLED_HIGH)):
    """True when a rerun's last window spans at most flatness of its final current, inside window times ratio."""
    final = _scalar(final, "final current")
    low = _scalar(low, "lowest current")
    high = _scalar(high, "highest current")
    ratio = _positive(ratio, "ratio")
    if not low <= final <= high:
        raise ValueError(f"final current {final} outside its own window {low} to {high}")
    if not window[0] * ratio <= final <= window[1] * ratio:
        return False
    return high - low <= flatness * final


def magnitude_window(currents, target=TARGET_CURRENT, count=CODE_COUNT):
    """Next window of codes (lowest, highest) to simulate, or None once the currents bracket target.

    The window is widened by its own width on the side that misses target, and stops at the ends
    of the code range."""
    currents = _code_table(currents, "magnitude currents")
    target = _positive(target, "target")
    codes = sorted(currents)
    lowest, highest = codes[0], codes[-1]
    if codes != list(range(lowest, highest + 1)):
        raise ValueError("magnitude currents must cover a window of adjacent codes")
    if lowest < 0 or highest >= count:
        raise ValueError(f"codes {lowest} to {highest} outside 0 to {count - 1}")

    width = highest - lowest + 1
    if currents[lowest] > target and lowest > 0:
        return max(lowest - width, 0), highest
    if currents[highest] < target and highest < count - 1:
        return lowest, min(highest + width, count - 1)
    return None
