import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings_lane  # noqa: E402
from qgen_doc import DocError  # noqa: E402

GOOD = ("qerr_deg = 1.25\nduty_pct = 51.5\nqerr_untrimmed_deg = 3\ndcc = 34\ndly = 23\ncal_fail = 0\n"
        "window_error_deg = 4\npi_swing_low = 0.6\npi_swing_high = 0.97\ncpu_s = 400\n")


def run_folder(tmp_path, name, text):
    folder = tmp_path / name / "spec" / "qgen" / "ss_duty_in_50.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path / name


def test_case_line_reads_a_point(tmp_path):
    line = crossings_lane.case_line("cold", run_folder(tmp_path, "a", GOOD))
    assert line == "| cold | 1.25 | 51.50 | 3.00 | 34 | 23 | 0 | 4.00 | 0.60 to 0.97 | met |"


@pytest.mark.parametrize("change", [("qerr_deg = 1.25", "qerr_deg = 2.75"), ("duty_pct = 51.5", "duty_pct = 47.5"),
                                    ("cal_fail = 0", "cal_fail = 1")])
def test_case_line_marks_a_miss(tmp_path, change):
    line = crossings_lane.case_line("cold", run_folder(tmp_path, "a", GOOD.replace(*change)))
    assert line.endswith("| missed |")


def test_case_line_reports_a_stopped_bench(tmp_path):
    line = crossings_lane.case_line("cold", run_folder(tmp_path, "a", "qgen bench failed: ngspice failed on x.sp\n"))
    assert "stopped: qgen bench failed" in line


def test_case_line_refuses_a_folder_without_one_point(tmp_path):
    with pytest.raises(DocError):
        crossings_lane.case_line("cold", tmp_path)
