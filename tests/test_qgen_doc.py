import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import qgen_doc  # noqa: E402

PRINTOUT = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(qgen_doc.POINT_FIGURES))


def test_figures_read_names_and_prefixes():
    text = "note: a line\nseed3_qerr_deg = 1.25\nqerr_deg = 2.5\ncpu_s = 10\n"
    assert qgen_doc.figures(text) == {"seed3_qerr_deg": 1.25, "qerr_deg": 2.5, "cpu_s": 10.0}
    assert qgen_doc.figures(text, "seed3_") == {"qerr_deg": 1.25}


def test_figures_refuse_a_garbled_value_and_a_repeat():
    with pytest.raises(qgen_doc.DocError):
        qgen_doc.figures("qerr_deg = nan?\n")
    with pytest.raises(qgen_doc.DocError):
        qgen_doc.figures("qerr_deg = 1\nqerr_deg = 2\n")


def test_point_needs_every_figure():
    assert qgen_doc.point(PRINTOUT)["dcc"] == pytest.approx(4.5)
    with pytest.raises(qgen_doc.DocError):
        qgen_doc.point(PRINTOUT.replace("window_error_deg", "window_err"))


def held_printout(worst):
    points = {"m40c_0v665": worst, "125c_0v735": 0.25}
    lines = ["qerr_deg = 0.2", "dcc = 31", "dly = 24", "cal_fail = 0", "cpu_s = 900"]
    for tag, error in points.items():
        lines += [f"qerr_{tag}_deg = {error}", f"theta_{tag}_deg = 89.5", f"duty_{tag}_pct = 49.8"]
    lines += ["qerr_temperature_deg = 0.25", "qerr_supply_deg = 0.3", f"qerr_crossings_deg = {worst}"]
    return "\n".join(lines) + "\n"


def test_held_reads_points_and_groups():
    values, points = qgen_doc.held(held_printout(3.25))
    assert values["qerr_crossings_deg"] == 3.25
    assert points == {"m40c_0v665": [3.25, 89.5, 49.8], "125c_0v735": [0.25, 89.5, 49.8]}
    assert qgen_doc.tag_label("m40c_0v665") == "-40 C, 0.665 V"


@pytest.mark.parametrize("cut", ["qerr_supply_deg", "theta_125c_0v735_deg", "dly"])
def test_held_refuses_a_printout_without_a_figure(cut):
    text = "\n".join(line for line in held_printout(1.0).splitlines() if not line.startswith(cut + " "))
    with pytest.raises(qgen_doc.DocError):
        qgen_doc.held(text)


def test_document_fails_on_a_missing_run(tmp_path):
    with pytest.raises(qgen_doc.DocError):
        qgen_doc.document(tmp_path, "a run")


def test_document_takes_the_worst_point_and_seed(tmp_path):
    for corner in qgen_doc.CORNERS:
        for duty in qgen_doc.DUTIES:
            folder = tmp_path / "spec" / "qgen" / f"{corner}_duty_in_{duty:.1f}"
            folder.mkdir(parents=True)
            worse = PRINTOUT.replace("qerr_deg = 0.5", "qerr_deg = 2.75") if (corner, duty) == ("ss", 55) else PRINTOUT
            (folder / "command.log").write_text(worse)
    for duty in qgen_doc.DUTIES:
        folder = tmp_path / "spec" / "qgen" / f"ff_data_toggle_1_duty_in_{duty}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(PRINTOUT.replace("qerr_deg = 0.5", "qerr_deg = 1.5") if duty == 45 else PRINTOUT)
    for corner in qgen_doc.CORNERS:
        folder = tmp_path / "spec" / "qgen_hold" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(held_printout(3.25 if corner == "tt" else 0.5))
    folder = tmp_path / "spec" / "qgen_mismatch" / "tt"
    folder.mkdir(parents=True)
    seeds = "\n".join(f"seed{seed}_" + line for seed in (2, 5) for line in
                      PRINTOUT.replace("qerr_deg = 0.5", f"qerr_deg = {seed / 2}").splitlines())
    (folder / "command.log").write_text(seeds + "\nqerr_deg = 2.5\ncpu_s = 100\n")
    text = qgen_doc.document(tmp_path, "a run")
    assert "| quadrature_error | 2.5° | 2.75° | ss, 55% | no |" in text
    assert "| quadrature_error_mismatch | 2.5° | 2.50° | seed 5 | no |" in text
    assert "Seeds 1, 3, 4, 6, 7, 8 gave no figures" in text
    assert "| quadrature_error_toggle | 2.5° | 1.50° | ff, 45% | yes |" in text
    assert "| quadrature_error_held_crossings | 2.5° | 3.25° | tt | no |" in text
    assert "| quadrature_error_held_temperature | 2.5° | 0.25° |" in text
