import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


# timing report of one corner

def test_slow_report_gives_hold_as_worst():
    timing = flow.read_timing(case("timing_slow.txt"), "slow")
    assert timing["setup_ns"] == pytest.approx(2.645217, abs=1e-6)
    assert timing["hold_ns"] == pytest.approx(0.617810, abs=1e-6)
    assert timing["slack_ns"] == pytest.approx(0.617810, abs=1e-6)


def test_fast_report():
    timing = flow.read_timing(case("timing_fast.txt"), "fast")
    assert timing["slack_ns"] == pytest.approx(0.232841, abs=1e-6)


def test_setup_below_hold_is_taken():
    text = case("timing_slow.txt")
    text = edited(text, "endpoint key[0] 2.645217 0.892994", "endpoint key[0] 0.250000 0.892994")
    text = edited(text, "worst_setup 2.645217453283757", "worst_setup 0.25")
    assert flow.read_timing(text, "slow")["slack_ns"] == pytest.approx(0.25)


def test_negative_slack_keeps_its_sign():
    text = case("timing_slow.txt")
    text = edited(text, "endpoint magb[5] 3.262562 0.617810", "endpoint magb[5] 3.262562 -0.120000")
    text = edited(text, "worst_hold 0.6178104869227381", "worst_hold -0.12")
    assert flow.read_timing(text, "slow")["slack_ns"] == pytest.approx(-0.12)


def test_printed_slack_never_rounds_up_to_zero():
    assert flow.printed_slack(-0.00004) < 0
    assert flow.printed_slack(0.69285) == pytest.approx(0.6928)


@pytest.mark.parametrize("old, new", [
    ("end\n", ""),
    ("time_unit 9.999999717180685e-10", "time_unit 1e-12"),
    ("corner slow", "corner fast"),
    ("outputs 11", "outputs 12"),
    ("endpoint key[1] 2.916289 0.931092", "endpoint key[1] INF 0.931092"),
    ("endpoint key[1] 2.916289 0.931092", "endpoint key[1] 1e+30 0.931092"),
    ("endpoint key[1] 2.916289 0.931092", "endpoint key[1] 2.916289"),
    ("worst_hold 0.6178104869227381", "worst_hold 0.5"),
    ("worst_hold 0.6178104869227381", "worst_hold -0.6178104869227381"),
    ("worst_hold 0.6178104869227381\n", ""),
    ("unannotated_drivers 0\npartially", "unannotated_drivers 3\npartially"),
    ("check_setup_lines 0", "check_setup_lines 2"),
    ("antenna_violations 0", "antenna_violations none"),
    ("outputs 11", "outputs 11\nWarning: something else"),
    ("delay key[1] 1.0837120000000002 1.0321059999999997 0.931092 0.980097\n", ""),
    ("delay key[1] 1.0837120000000002 1.0321059999999997 0.931092 0.980097",
     "delay key[1] 1.0837120000000002 1.0321059999999997 0.931092"),
])
def test_garbled_timing_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.read_timing(edited(case("timing_slow.txt"), old, new), "slow")


def test_empty_timing_report_fails():
    with pytest.raises(flow.ReportError):
        flow.read_timing("", "slow")


# routing violations

def test_drc_markers_counted():
    assert flow.read_drc(case("route_drc.rpt")) == 2
    assert flow.read_drc("") == 0


@pytest.mark.parametrize("old, new", [
    ("\tbbox = (21.3450, 30.6000) - (21.5150, 30.7700) on Layer met1\n", ""),
    ("\tsrcs: net:net3 net:VDD\n", ""),
    ("violation type: Short", "violation: Short"),
    ("on Layer met2\n", "on Layer met2\n[ERROR DRT-0000] cut short\n"),
])
def test_garbled_drc_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.read_drc(edited(case("route_drc.rpt"), old, new))


def test_route_log_takes_last_count():
    assert flow.read_route_log(case("route.log")) == 2


def test_unfinished_route_log_fails():
    with pytest.raises(flow.ReportError):
        flow.read_route_log(edited(case("route.log"), "[INFO DRT-0198] Complete detail routing.\n", ""))


def test_route_log_without_count_fails():
    text = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.ReportError):
        flow.read_route_log(text)


def test_finish_counts_summed():
    assert flow.read_finish(case("finish.rpt")) == 7


@pytest.mark.parametrize("old, new", [
    ("max fanout violation count 1\n", ""),
    ("max cap violation count 4", "max cap violation count 4\nmax cap violation count 4"),
    ("max slew violation count 2", "max slew violation count -2"),
])
def test_garbled_finish_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.read_finish(edited(case("finish.rpt"), old, new))


def test_violations_add_up():
    timing = {"slow": {"antenna_violations": 1}, "fast": {"antenna_violations": 1}}
    assert flow.violations(case("route_drc.rpt"), case("route.log"), case("finish.rpt"), timing) == 2 + 1 + 7


def test_drc_report_and_log_must_agree():
    timing = {"slow": {"antenna_violations": 0}, "fast": {"antenna_violations": 0}}
    with pytest.raises(flow.ReportError):
        flow.violations("", case("route.log"), case("finish.rpt"), timing)


# whole set of reports

def test_figures_from_reports(tmp_path):
    drc = tmp_path / "route_drc.rpt"
    drc.write_text("")
    log = tmp_path / "route.log"
    log.write_text(edited(case("route.log"), "Number of violations = 2.", "Number of violations = 0."))
    finish = tmp_path / "finish.rpt"
    finish.write_text(case("finish.rpt").replace(" count 2", " count 0").replace(" count 1", " count 0")
                      .replace(" count 4", " count 0"))
    timing = {corner: os.path.join(CASES, f"timing_{corner}.txt") for corner in flow.CORNERS}
    result = flow.figures(timing, drc, log, finish)
    assert result == {"slack_slow_ns": pytest.approx(0.617810, abs=1e-6),
                      "slack_fast_ns": pytest.approx(0.232841, abs=1e-6),
                      "violations": 0}


def test_missing_report_fails(tmp_path):
    timing = {corner: os.path.join(CASES, f"timing_{corner}.txt") for corner in flow.CORNERS}
    with pytest.raises(flow.ReportError):
        flow.figures(timing, tmp_path / "absent.rpt", os.path.join(CASES, "route.log"),
                     os.path.join(CASES, "finish.rpt"))


def test_swapped_corner_reports_fail(tmp_path):
    timing = {"slow": os.path.join(CASES, "timing_fast.txt"), "fast": os.path.join(CASES, "timing_slow.txt")}
    drc = tmp_path / "route_drc.rpt"
    drc.write_text("")
    log = tmp_path / "route.log"
    log.write_text(edited(case("route.log"), "Number of violations = 2.", "Number of violations = 0."))
    with pytest.raises(flow.ReportError, match="report is for corner 'fast', not 'slow'"):
        flow.figures(timing, drc, log, os.path.join(CASES, "finish.rpt"))


# Liberty file and derate of each corner

def test_slow_corner_timed_with_the_fast_liberty_fails():
    # sta.tcl run for the slow corner with the fast Liberty file, as a swapped flow configuration gives it
    with pytest.raises(flow.ReportError, match="timed with Liberty file sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        flow.read_timing(case("timing_slow_swapped_liberty.txt"), "slow")


def test_swapped_liberty_passes_every_other_check(monkeypatch):
    monkeypatch.setattr(flow, "check_library", lambda liberty, library, corner: None)
    assert flow.read_timing(case("timing_slow_swapped_liberty.txt"), "slow")["slack_ns"] > 0


def test_fast_corner_timed_with_the_slow_liberty_fails():
    text = edited(case("timing_slow.txt"), "corner slow", "corner fast")
    with pytest.raises(flow.ReportError, match="not sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        flow.read_timing(text, "fast")


def test_library_read_by_the_timer_must_be_the_named_one():
    text = edited(case("timing_slow.txt"), "library sky130_fd_sc_hd__ss_100C_1v60 ",
                  "library sky130_fd_sc_hd__ff_n40C_1v95 ")
    with pytest.raises(flow.ReportError, match="the timer read library sky130_fd_sc_hd__ff_n40C_1v95"):
        flow.read_timing(text, "slow")


def test_missing_derate_fails():
    # sta.tcl run with an SDC that has no set_timing_derate
    with pytest.raises(flow.ReportError, match="late delay derated by 1.0000, not 1.05"):
        flow.read_timing(case("timing_slow_no_derate.txt"), "slow")


def test_derate_read_back_from_the_paths():
    timing = flow.read_timing(case("timing_fast.txt"), "fast")
    assert timing["slack_ns"] > 0
    text = edited(case("timing_fast.txt"), "delay key[0] 0.4339029999999999 0.41324000000000005",
                  "delay key[0] 0.4339029999999999 0.42")
    with pytest.raises(flow.ReportError, match="key\\[0\\] late delay derated by 1.0331"):
        flow.read_timing(text, "fast")
