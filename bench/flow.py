import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "alfbiasref_trim_dec.sdc"
DESIGN = "alfbiasref_trim_dec"
CORNERS = ("slow", "fast")

# the Liberty library that each corner must be timed with, whatever the flow's configuration says
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_100C_1v60", "fast": "sky130_fd_sc_hd__ff_n40C_1v95"}

# on-chip variation of the SDC, late and early, read back from each path's delay with and without it
DERATE = {"late": 1.05, "early": 0.95}
DERATE_TOLERANCE = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# slacks beyond this are the timer's "no path" value, never a real figure
SLACK_BOUND_NS = 1000.0

TIMING_KEYS = ("corner", "liberty", "library", "time_unit", "outputs", "worst_setup", "worst_hold",
               "unannotated_drivers", "partially_unannotated_drivers", "check_setup_lines",
               "antenna_violations")

DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"srcs:.*")
DRC_COMMENT = re.compile(r"comment: .*")
DRC_BOX = re.compile(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")

FINISH_COUNTS = ("max slew violation count", "max fanout violation count", "max cap violation count")


class ReportError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: not finite: {text!r}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: not a count: {text!r}")
    return int(text)


def slack(text, what):
    value = number(text, what)
    if abs(value) >= SLACK_BOUND_NS:
        raise ReportError(f"{what}: {value} ns is the value of an unconstrained path")
    return value


# one corner's report from flow/sta.tcl

def read_timing(text, corner):
    fields = {}
    endpoints = {}
    delays = {}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ReportError(f"{corner}: report is cut short (no end line)")

    for line in lines[:-1]:
        key, _, rest = line.partition(" ")
        if key == "delay":
            parts = rest.split()
            if len(parts) != 5:
                raise ReportError(f"{corner}: garbled delay line: {line!r}")
            name = parts[0]
            if name in delays:
                raise ReportError(f"{corner}: delay of {name} twice")
            delays[name] = [number(value, f"{corner} {name} delay") for value in parts[1:]]
        elif key == "endpoint":
            parts = rest.split()
            if len(parts) != 3:
                raise ReportError(f"{corner}: garbled endpoint line: {line!r}")
            name, setup, hold = parts
            if name in endpoints:
                raise ReportError(f"{corner}: endpoint {name} twice")
            endpoints[name] = (slack(setup, f"{corner} {name} setup"), slack(hold, f"{corner} {name} hold"))
        elif key in TIMING_KEYS:
            if key in fields:
                raise ReportError(f"{corner}: {key} twice")
            fields[key] = rest.strip()
        else:
            raise ReportError(f"{corner}: unexpected line: {line!r}")

    missing = [key for key in TIMING_KEYS if key not in fields]
    if missing:
        raise ReportError(f"{corner}: missing {', '.join(missing)}")
    if fields["corner"] != corner:
        raise ReportError(f"report is for corner {fields['corner']!r}, not {corner!r}")

    check_library(fields["liberty"], fields["library"], corner)

    unit = number(fields["time_unit"], f"{corner} time_unit")
    if not math.isclose(unit, 1e-9, rel_tol=1e-6):
        raise ReportError(f"{corner}: time unit {unit} s, not 1 ns")

    outputs = count(fields["outputs"], f"{corner} outputs")
    if outputs == 0 or outputs != len(endpoints):
        raise ReportError(f"{corner}: {len(endpoints)} endpoints for {outputs} outputs")

    for key in ("unannotated_drivers", "partially_unannotated_drivers"):
        if count(fields[key], f"{corner} {key}"):
            raise ReportError(f"{corner}: {fields[key]} {key.replace('_', ' ')}, parasitics incomplete")
    if count(fields["check_setup_lines"], f"{corner} check_setup_lines"):
        raise ReportError(f"{corner}: check_setup reports unconstrained or unclocked paths")

    check_derate(delays, endpoints, corner)

    setup = slack(fields["worst_setup"], f"{corner} worst_setup")
    hold = slack(fields["worst_hold"], f"{corner} worst_hold")

    # the timer's worst must be one of the endpoints, so a lost path or unit shows up
    for worst, index, kind in ((setup, 0, "setup"), (hold, 1, "hold")):
        lowest = min(values[index] for values in endpoints.values())
        if not math.isclose(worst, lowest, abs_tol=1e-4):
            raise ReportError(f"{corner}: worst {kind} {worst} differs from the endpoints' {lowest}")

    return {
        "setup_ns": setup,
        "hold_ns": hold,
        "slack_ns": min(setup, hold),
        "antenna_violations": count(fields["antenna_violations"], f"{corner} antenna_violations"),
        "liberty": fields["liberty"],
    }


def check_library(liberty, library, corner):
    """The file named for the corner, and the library that the timer read from it, are the corner's own."""
    expected = LIBRARIES[corner]
    parts = library.split()
    if len(parts) != 2:
        raise ReportError(f"{corner}: garbled library line: {library!r}")
    name, filename = parts
    if Path(liberty).name != f"{expected}.lib":
        raise ReportError(f"{corner}: timed with Liberty file {Path(liberty).name}, not {expected}.lib")
    if name != expected or filename != liberty:
        raise ReportError(f"{corner}: the timer read library {name} from {filename}, not {expected} from {liberty}")


def check_derate(delays, endpoints, corner):
    """Every endpoint's late and early path delay over the same delay without the derate."""
    if set(delays) != set(endpoints):
        raise ReportError(f"{corner}: path delays for {sorted(delays)}, endpoints {sorted(endpoints)}")
    for name, (late, late_plain, early, early_plain) in delays.items():
        if min(late_plain, early_plain) <= 0:
            raise ReportError(f"{corner}: {name} has no path delay to derate")
        for kind, ratio in (("late", late / late_plain), ("early", early / early_plain)):
            if abs(ratio - DERATE[kind]) > DERATE_TOLERANCE:
                raise ReportError(f"{corner}: {name} {kind} delay derated by {ratio:.4f}, not {DERATE[kind]}")


# detailed router's marker file: type, sources, an optional comment and the box

def read_drc(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    markers = 0
    index = 0
    while index < len(lines):
        block = lines[index:index + 4]
        if len(block) < 3 or not DRC_TYPE.fullmatch(block[0]) or not DRC_SOURCES.fullmatch(block[1]):
            raise ReportError(f"route DRC report, unexpected line: {lines[index]!r}")
        size = 4 if DRC_COMMENT.fullmatch(block[2]) else 3
        if len(block) < size or not DRC_BOX.fullmatch(block[size - 1]):
            raise ReportError(f"route DRC report, marker without its box: {lines[index]!r}")
        markers += 1
        index += size
    return markers


def read_route_log(text):
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise ReportError("route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("route log does not show the end of detailed routing")
    return int(found[-1])


def read_finish(text):
    total = 0
    for label in FINISH_COUNTS:
        found = re.findall(rf"^{label} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"final report: expected one '{label}' line, found {len(found)}")
        total += count(found[0], label)
    return total


def violations(drc_text, route_log_text, finish_text, timing):
    markers = read_drc(drc_text)
    logged = read_route_log(route_log_text)
    if markers != logged:
        raise ReportError(f"route DRC report holds {markers} markers but the route log counts {logged}")
    antennas = max(corner["antenna_violations"] for corner in timing.values())
    return markers + antennas + read_finish(finish_text)


def report_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(timing_reports, drc_report, route_log, finish_report):
    timing = {corner: read_timing(report_text(path), corner) for corner, path in timing_reports.items()}
    if set(timing) != set(CORNERS):
        raise ReportError(f"timing reports for {sorted(timing)}, not {list(CORNERS)}")
    result = {f"slack_{corner}_ns": timing[corner]["slack_ns"] for corner in CORNERS}
    result["violations"] = violations(report_text(drc_report), report_text(route_log),
                                      report_text(finish_report), timing)
    return result


# rounded down, so a slack a hair below zero never prints as zero
def printed_slack(value):
    return math.floor(value * 1e4) / 1e4


# running

def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise ReportError(f"{' '.join(map(str, command))} exited {result.returncode}, log {log}:\n" + "\n".join(tail))


def flow_variable(work, name):
    command = ["make", "-s", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"]
    output = subprocess.run(command, check=True, capture_output=True, text=True).stdout
    match = re.fullmatch(rf"{name}: (\S+)\s*", output)
    if not match:
        raise ReportError(f"{name} from the flow's configuration is not one file: {output!r}")
    return match.group(1)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "flow"

    # the flow is always run here afresh, so no figure comes from an earlier run
    run([ROOT / "flow" / "run.sh", work], out / "flow.log")
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    timing_reports = {}
    for corner in CORNERS:
        report = out / f"timing_{corner}.txt"
        report.unlink(missing_ok=True)
        env = dict(os.environ,
                   STA_RESULTS=str(results),
                   STA_LIBERTY=flow_variable(work, f"{corner.upper()}_LIB_FILES"),
                   STA_SDC=str(SDC),
                   STA_CORNER=corner,
                   STA_REPORT=str(report))
        run(["openroad", "-exit", "-no_init", "-threads", "1", ROOT / "flow" / "sta.tcl"],
            out / f"timing_{corner}.log", env)
        timing_reports[corner] = report

    result = figures(timing_reports, reports / "5_route_drc.rpt", logs / "5_2_route.log", reports / "6_finish.rpt")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {printed_slack(result[f'slack_{corner}_ns']):.4f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
