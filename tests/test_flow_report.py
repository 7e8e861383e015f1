import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "clock_crossings")

# Stand-in for the flow's Makefile, which copies typed-in reports where the real one writes its own.
FAKE_MAKEFILE = """\
VARIANT = asap7/cavquad_logic/base

all:
\tmkdir -p $(WORK_HOME)/reports/$(VARIANT) $(WORK_HOME)/logs/$(VARIANT) $(WORK_HOME)/results/$(VARIANT)
\t$(if $(SLACK_CASE),cp $(SLACK_CASE) $(WORK_HOME)/reports/$(VARIANT)/6_corner_slack.rpt)
\t$(if $(ROUTE_CASE),cp $(ROUTE_CASE) $(WORK_HOME)/logs/$(VARIANT)/5_2_route.log)
\t$(if $(SDC_CASE),cp $(SDC_CASE) $(WORK_HOME)/results/$(VARIANT)/6_1_fill.sdc)
\t$(if $(CROSS_CASE),cp $(CROSS_CASE) $(WORK_HOME)/reports/$(VARIANT)/6_crossings.rpt)
\t@exit $(or $(EXIT_CODE),0)
"""


def slack(name):
    return run.worst_slack((CASES / name).read_text())


def route(name):
    return run.route_violations((CASES / name).read_text())


def derate(name):
    return run.check_derate((CASES / name).read_text())


def fake_flow(tmp_path, **variables):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(FAKE_MAKEFILE)
    build = tmp_path / "build"
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(build), NUM_CORES="1")
    env.pop("FLOW_VARIANT", None)
    env.update({key: str(value) for key, value in variables.items()})
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True, env=env)


# SLACK
def test_known_slack_in_ns():
    assert slack("flow_slack_known.rpt") == pytest.approx((1.2345, 0.0201))


def test_negative_setup_slack_kept():
    assert slack("flow_slack_negative.rpt") == pytest.approx((-0.0874, 0.0128))


def test_worst_corner_picked_in_either_order():
    # setup is worst at the slow corner, listed last, and hold at the fast one, listed first
    assert slack("flow_slack_fast_first.rpt") == pytest.approx((0.31, -0.0045))
    swapped = "\n".join(reversed((CASES / "flow_slack_fast_first.rpt").read_text().splitlines()))
    assert run.worst_slack(swapped) == pytest.approx((0.31, -0.0045))


@pytest.mark.parametrize("name", ["flow_slack_missing.rpt", "flow_slack_garbled.rpt", "flow_slack_unconstrained.rpt"])
def test_bad_slack_report_refused(name):
    with pytest.raises(run.FlowError):
        slack(name)


def test_empty_and_repeated_slack_refused():
    with pytest.raises(run.FlowError):
        run.worst_slack("")
    text = (CASES / "flow_slack_known.rpt").read_text()
    with pytest.raises(run.FlowError):
        run.worst_slack(text + "fast hold 99.000 ps\n")


def test_missing_report_refused(tmp_path):
    with pytest.raises(run.FlowError):
        run.read_report(tmp_path / "6_corner_slack.rpt")


# ROUTING
def test_last_violation_count_taken():
    assert route("flow_route_clean.log") == 0
    assert route("flow_route_dirty.log") == 3


def test_route_log_without_count_refused():
    with pytest.raises(run.FlowError):
        route("flow_route_cut.log")


# CROSSINGS
def test_crossings_counted():
    assert run.crossings((CASES / "flow_cross_known.rpt").read_text()) == 4


@pytest.mark.parametrize("name", [
    "flow_cross_timed.rpt", "flow_cross_unbounded.rpt", "flow_cross_garbled.rpt", "flow_cross_same_clock.rpt",
    "flow_cross_old_kind.rpt", "flow_cross_empty.rpt",
])
def test_timed_or_unreadable_crossings_refused(name):
    with pytest.raises(run.FlowError):
        run.crossings((CASES / name).read_text())


def test_timed_crossing_refused_in_either_order():
    text = (CASES / "flow_cross_timed.rpt").read_text()
    with pytest.raises(run.FlowError):
        run.crossings("\n".join(reversed(text.splitlines())))


# DERATE
def test_written_derate_covers_cells_and_nets():
    factors = run.derate_factors((CASES / "flow_sdc_written.sdc").read_text())
    assert factors["early", "cell_delay"] == factors["early", "net_delay"] == 0.95
    assert factors["late", "cell_delay"] == factors["late", "net_delay"] == 1.05
    derate("flow_sdc_written.sdc")


def test_derate_by_kind_accepted():
    factors = run.derate_factors((CASES / "flow_sdc_typed.sdc").read_text())
    assert factors["early", "net_delay"] == 0.94
    assert ("early", "cell_check") not in factors
    derate("flow_sdc_typed.sdc")


@pytest.mark.parametrize("name", [
    "flow_sdc_missing.sdc", "flow_sdc_weak.sdc", "flow_sdc_swapped.sdc",
    "flow_sdc_cell_only.sdc", "flow_sdc_garbled.sdc", "flow_sdc_data_only.sdc",
])
def test_short_or_unreadable_derate_refused(name):
    with pytest.raises(run.FlowError):
        derate(name)


def test_later_derate_line_wins_in_either_order():
    text = (CASES / "flow_sdc_written.sdc").read_text()
    weak = "set_timing_derate -late 1.0200\n"
    with pytest.raises(run.FlowError):
        run.check_derate(text + weak)
    run.check_derate(weak + text)


# WHOLE SCRIPT
def test_script_prints_figures(tmp_path):
    done = fake_flow(tmp_path, SLACK_CASE=CASES / "flow_slack_negative.rpt", ROUTE_CASE=CASES / "flow_route_dirty.log",
                     SDC_CASE=CASES / "flow_sdc_written.sdc", CROSS_CASE=CASES / "flow_cross_known.rpt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:4] == ["setup_slack_ns = -0.0874", "hold_slack_ns = 0.0128", "route_violations = 3",
                         "clock_crossings = 4"]
    assert len(lines) == 5 and re.fullmatch(r"cpu_s = \d+\.\d", lines[4])


CLEAN = {"SLACK_CASE": CASES / "flow_slack_known.rpt", "ROUTE_CASE": CASES / "flow_route_clean.log",
         "SDC_CASE": CASES / "flow_sdc_written.sdc", "CROSS_CASE": CASES / "flow_cross_known.rpt"}


def test_clean_case_passes(tmp_path):
    done = fake_flow(tmp_path, **CLEAN)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("variables", [
    dict(CLEAN, EXIT_CODE=2),
    dict(CLEAN, SLACK_CASE=""),
    dict(CLEAN, ROUTE_CASE=""),
    dict(CLEAN, SDC_CASE=""),
    dict(CLEAN, SLACK_CASE=CASES / "flow_slack_garbled.rpt"),
    dict(CLEAN, SDC_CASE=CASES / "flow_sdc_weak.sdc"),
    dict(CLEAN, CROSS_CASE=""),
    dict(CLEAN, CROSS_CASE=CASES / "flow_cross_timed.rpt"),
])
def test_script_fails_without_figures(tmp_path, variables):
    done = fake_flow(tmp_path, **variables)
    assert done.returncode != 0
    assert "flow failed" in done.stderr
    assert not any(figure in done.stdout for figure in FIGURES)
