import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

from begin_rail import flow_report, measure
from begin_rail.flow_report import FlowReportError
from begin_rail.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_bench", ROOT / "tb" / "run_bench.py")
run_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_bench)


# FLOW FIGURES
def test_route_violations_count_markers_and_antennas():
    assert flow_report.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.json") == 3
    assert flow_report.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.json") == 0


@pytest.mark.parametrize("drc, route", [
    ("flow_drc_two.rpt", "flow_route_clean.json"),      # report and router disagree
    ("flow_drc_clean.rpt", "flow_route_two.json"),
    ("flow_drc_garbled.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_no_count.json"),
    ("missing.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "missing.json"),
])
def test_route_violations_bad_input(drc, route):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(CASES / drc, CASES / route)


def test_worst_slack_picks_hold_or_setup():
    # Hold is the worse one at slow, setup (negative) at fast.
    assert flow_report.worst_slack(CASES / "flow_sta_slow_hold_worst.log", "slow") == pytest.approx(0.5839)
    assert flow_report.worst_slack(CASES / "flow_sta_fast_setup_worst.log", "fast") == pytest.approx(-0.25)


@pytest.mark.parametrize("log, word", [
    ("flow_sta_slow_hold_worst.log", "fast"),           # the other corner's library
    ("flow_sta_no_hold.log", "slow"),
    ("flow_sta_garbled.log", "slow"),
    ("flow_sta_untimed.log", "slow"),
    ("missing.log", "slow"),
])
def test_worst_slack_bad_input(log, word):
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(CASES / log, word)


def test_flow_report_prints_figures(capsys):
    args = ["flow_report", CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.json",
            CASES / "flow_sta_slow_hold_worst.log", CASES / "flow_sta_fast_setup_worst.log"]
    assert flow_report.main([str(arg) for arg in args]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "route_violations = 0", "slack_slow_ns = 0.5839", "slack_fast_ns = -0.2500"]
    args[3] = CASES / "flow_sta_no_hold.log"
    assert flow_report.main([str(arg) for arg in args]) == 1


# LOGIC BENCH LOG
def test_bench_log_figures():
    figures = run_bench.figures_from_log((CASES / "logic_log_pass.txt").read_text())
    assert figures["failures"] == 0 and figures["checks"] == 1512693
    assert figures["ready_delay_us"] == pytest.approx(10.02)
    assert run_bench.figures_from_log((CASES / "logic_log_failures.txt").read_text())["failures"] == 51


@pytest.mark.parametrize("case", ["logic_log_early.txt", "logic_log_no_failures.txt", "logic_log_garbled.txt"])
def test_bench_log_bad_input(case):
    with pytest.raises(run_bench.BenchError):
        run_bench.figures_from_log((CASES / case).read_text())


def test_bench_fails_on_a_compile_error(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_bench.py"), "--rtl",
                             str(CASES / "rail_ctrl_syntax_error.sv")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_fails_without_icarus(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_bench.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "failures" not in result.stdout


# READY AGAINST VOUT
def startup_waves(tau, t_ready):
    t = [k * 10e-9 for k in range(2001)]
    vout = [1.2 * (1 - math.exp(-x / tau)) for x in t]
    ready = [1.2 if x >= t_ready else 0.0 for x in t]
    return t, vout, ready


def test_ready_margin_known_answer():
    # VOUT enters 2% of 1.2 V at tau ln 50 = 3.912 us; ready at 6 us leaves 2.088 us.
    t, vout, ready = startup_waves(1e-6, 6e-6)
    t_ready, t_band, margin = measure.ready_margin(t, vout, ready, 1.2, 0.02, 0.6)
    assert t_band == pytest.approx(1e-6 * math.log(50), rel=1e-3)
    assert t_ready == pytest.approx(6e-6, abs=10e-9)
    assert margin == pytest.approx(6e-6 - 1e-6 * math.log(50), rel=1e-2)


def test_ready_margin_is_negative_when_ready_is_early():
    t, vout, ready = startup_waves(2e-6, 6e-6)     # settles at 7.82 us
    assert measure.ready_margin(t, vout, ready, 1.2, 0.02, 0.6)[2] == pytest.approx(6e-6 - 2e-6 * math.log(50), rel=1e-2)


def test_ready_margin_bad_input():
    t, vout, ready = startup_waves(1e-6, 6e-6)
    with pytest.raises(MeasureError):
        measure.ready_margin(t, vout, [0.0] * len(t), 1.2, 0.02, 0.6)       # never ready
    dropped = [0.0 if 8e-6 < x < 9e-6 else level for x, level in zip(t, ready)]
    with pytest.raises(MeasureError):
        measure.ready_margin(t, vout, dropped, 1.2, 0.02, 0.6)               # ready falls again
    with pytest.raises(MeasureError):
        measure.ready_margin(t, vout[:-1], ready, 1.2, 0.02, 0.6)            # unequal lengths
    with pytest.raises(MeasureError):
        measure.ready_margin(t, vout, ready, 1.5, 0.02, 0.6)                 # never settles there
