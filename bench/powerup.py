import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the start-up is watched once the supply is within reach of a PMOS threshold (0.91 V at ff and
# 110 C), below which no release can happen
ARMED_SUPPLY = 0.8


def read_table(text, columns, name):
    """Rows of numbers from wrdata output, one optional header line of names first."""
    rows = []
    lines = [line for line in text.splitlines() if line.strip()]
    for number, line in enumerate(lines):
        fields = line.split()
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            if number == 0:
                continue
            raise ValueError(f"{name}: line {number + 1} is not numeric: {line!r}")
        if len(fields) != columns:
            raise ValueError(f"{name}: line {number + 1} has {len(fields)} columns, expected {columns}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{name}: fewer than two samples")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise ValueError(f"{name}: non-finite value")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: time runs backwards")
    return [list(column) for column in zip(*rows)]


def peak_ratio(currents, final):
    """Greatest current of the run over the final current."""
    if not currents:
        raise ValueError("no currents")
    if not final > 0:
        raise ValueError(f"final current must be positive, got {final}")
    return max(currents) / final


def release_count(times, supply, active, after=0.0, armed=ARMED_SUPPLY):
    """Falls of the start-up's active node through half the supply, counted from after while the supply is above armed."""
    times, supply, active = ([float(value) for value in column] for column in (times, supply, active))
    if not len(times) == len(supply) == len(active):
        raise ValueError("times, supply and active differ in length")
    if not times or after > times[-1]:
        raise ValueError(f"watch start {after} lies beyond the waveform")

    count = 0
    high = None
    for time, level, node in zip(times, supply, active):
        if time < after or level <= armed:
            # a dip below the armed level forgets the state, so the next release counts
            high = None
            continue
        now = node > level / 2
        if high and not now:
            count += 1
        high = now
    return count
