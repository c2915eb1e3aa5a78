import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import settle_time  # noqa: E402
from postrun import print_figures, run_folder  # noqa: E402
from powerup import peak_ratio, read_table, release_count  # noqa: E402
from settle import STALL_PENALTY_US, WINDOW, code_window, read_log_value  # noqa: E402

# Expected in $SIGNOFF_DIR:
# run.log holds one line each of "final1_CASE = <A>", "final2_CASE = <A>" (each output's operating
# point with pd low), "rise_CASE = <s>" and "fall_CASE = <s>" (pd edges) for the codes 41, 0 and 63,
# and "rise_ramp" and "fall_ramp" for the release during a supply ramp, which settles to code 41.
# pd_CASE.dat is wrdata output with wr_singlescale: time, v(vdd), the start-up's active node and
# the two output currents (positive when sourced).

CODES = ["41", "0", "63"]
RAMP = "ramp"
RAMP_CODE = "41"
BAND = 0.01
SLEEP_FRACTION = 0.01


def sleep_time(times, currents, final, rise, fall):
    """Time from pd rising until the output stays under 1 % of its final current until pd falls.

    None when it is still above at pd falling."""
    if not final > 0:
        raise ValueError(f"final current must be positive, got {final}")
    if not times[0] <= rise < fall <= times[-1]:
        raise ValueError(f"pd edges {rise}, {fall} lie outside the waveform")
    limit = SLEEP_FRACTION * final
    inside = [(time, current) for time, current in zip(times, currents) if rise <= time < fall]
    if not inside:
        raise ValueError("no sample between the pd edges")
    if inside[-1][1] >= limit:
        return None
    above = [time for time, current in inside if current >= limit]
    return above[-1] - rise if above else 0.0


def wake_figures(times, supply, active, currents, final, fall, window=WINDOW):
    """Settling, peak and start-up releases of one output after pd falls.

    A final current outside window is the zero state or the false point, so it counts as a stall."""
    if not times[0] <= fall < times[-1]:
        raise ValueError(f"pd falls at {fall}, outside the waveform")
    span_us = (times[-1] - fall) * 1e6
    settled = None
    if window[0] <= final <= window[1]:
        settled = settle_time(times, currents, final, fall, BAND)
    after = [current for time, current in zip(times, currents) if time >= fall]
    return {
        "wake_us": span_us + STALL_PENALTY_US if settled is None else settled * 1e6,
        "wake_peak_ratio": peak_ratio(after, final),
        "wake_releases": release_count(times, supply, active, fall),
    }


def case_figures(log_text, data_text, case):
    code = RAMP_CODE if case == RAMP else case
    finals = [read_log_value(log_text, f"final{output}_{code}") for output in (1, 2)]
    rise = read_log_value(log_text, f"rise_{case}")
    fall = read_log_value(log_text, f"fall_{case}")
    times, supply, active, first, second = read_table(data_text, 5, f"pd_{case}.dat")
    if supply[-1] <= 0:
        raise ValueError(f"pd_{case}.dat: supply does not end above zero")

    window = code_window(int(code))
    results = []
    for currents, final in zip((first, second), finals):
        if final <= 0:
            raise ValueError(f"final current of case {case} is not positive: {final}")
        result = wake_figures(times, supply, active, currents, final, fall, window)
        if case != RAMP:
            slept = sleep_time(times, currents, final, rise, fall)
            result["sleep_us"] = (fall - rise) * 1e6 + STALL_PENALTY_US if slept is None else slept * 1e6
        results.append(result)
    return results


def main():
    directory = run_folder("powerdown")
    results = []
    try:
        with open(os.path.join(directory, "run.log")) as handle:
            log_text = handle.read()
        for case in CODES + [RAMP]:
            with open(os.path.join(directory, f"pd_{case}.dat")) as handle:
                results.extend(case_figures(log_text, handle.read(), case))
    except (OSError, ValueError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(results)


if __name__ == "__main__":
    main()
