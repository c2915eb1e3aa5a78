import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from postrun import print_figures  # noqa: E402
from powerup import read_table  # noqa: E402

# Expected in $SIGNOFF_DIR, for every code named on the command line:
# loop_CODE.dat is wrdata output with wr_singlescale: frequency in Hz, the main loop gain in dB,
# its continuous phase in degrees, and the magnitude of the copy loop's gain.

# a phase that never reaches -180 degrees is reported as the gain at the top of the sweep,
# which only stands for the margin when the sweep reaches this far past the crossover
SPAN_PAST_CROSSOVER = 100.0


def _interpolate(values, index, fraction):
    lower, upper = values[index], values[index + 1]
    return lower + fraction * (upper - lower)


def _log_fraction(frequencies, index, frequency):
    lower, upper = math.log(frequencies[index]), math.log(frequencies[index + 1])
    return (math.log(frequency) - lower) / (upper - lower)


def _crossing(frequencies, values, level, start=0):
    """First index i at or after start with values[i] above level and values[i + 1] at or below, and the log-frequency of the crossing."""
    for index in range(start, len(values) - 1):
        if values[index] > level >= values[index + 1]:
            fraction = (values[index] - level) / (values[index] - values[index + 1])
            lower, upper = math.log(frequencies[index]), math.log(frequencies[index + 1])
            return index, math.exp(lower + fraction * (upper - lower))
    return None


def crossings(gain_db):
    """How often the loop gain passes through 0 dB, either way."""
    above = [value > 0 for value in gain_db]
    return sum(1 for earlier, later in zip(above, above[1:]) if earlier != later)


def margins(frequencies, gain_db, phase_deg):
    """Crossover (Hz), phase margin and gain margin of a loop gain in dB and continuous phase in degrees."""
    if not len(frequencies) == len(gain_db) == len(phase_deg) or len(frequencies) < 2:
        raise ValueError("frequency, gain and phase differ in length or are too short")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and rise")

    found = _crossing(frequencies, gain_db, 0.0)
    if found is None:
        raise ValueError("the loop gain never falls through 0 dB")
    index, crossover = found
    phase_margin = 180 + _interpolate(phase_deg, index, _log_fraction(frequencies, index, crossover))

    # a phase already at -180 at the crossover gives a margin of 0 dB
    if phase_deg[index] <= -180:
        return crossover, phase_margin, -gain_db[index]
    found = _crossing(frequencies, phase_deg, -180.0, index)
    if found is None:
        if frequencies[-1] < SPAN_PAST_CROSSOVER * crossover:
            raise ValueError("the phase never reaches -180 degrees and the sweep stops short of 100 times the crossover")
        return crossover, phase_margin, -gain_db[-1]
    where, frequency = found
    return crossover, phase_margin, -_interpolate(gain_db, where, _log_fraction(frequencies, where, frequency))


def figures(text, name):
    frequencies, gain_db, phase_deg, copy = read_table(text, 4, name)
    crossover, phase_margin, gain_margin = margins(frequencies, gain_db, phase_deg)
    return {
        "pm_deg": phase_margin,
        "crossover_khz": crossover / 1e3,
        "gm_db": gain_margin,
        "crossings": crossings(gain_db),
        "copy_gain": max(copy),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    codes = sys.argv[1:]
    if not directory or not codes:
        print("loop: needs SIGNOFF_DIR and the codes", file=sys.stderr)
        sys.exit(1)
    results = []
    try:
        for code in codes:
            name = f"loop_{code}.dat"
            with open(os.path.join(directory, name)) as handle:
                results.append(figures(handle.read(), name))
    except (OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(results)


if __name__ == "__main__":
    main()
