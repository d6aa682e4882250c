import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

ROWS = [
    {"name": "conversion_gain", "figure": "conv.cg_db", "min": 4},
    {"name": "power", "figure": "conv.power_mw", "max": 2.6},
    {"name": "function", "figure": "conv.if_freq_mhz", "min": 4.9, "max": 5.1},
    {"name": "startup", "figure": "startup.settle_us", "max": 5},
]


# PARSING
def test_parse_reads_echo_and_meas_lines():
    text = "Circuit: x\ncg_db = 12.5\nci                  =  -1.59174e-09 from=  4.0e-07 to=  6.0e-07\nnote: y\n"
    figures = crossings.parse_log(text)
    assert figures == {"cg_db": [12.5], "ci": [pytest.approx(-1.59174e-09)]}


def test_parse_keeps_every_print_of_a_name():
    figures = crossings.parse_log("gain = 3\ngain = -1.5e0\n")
    assert figures["gain"] == [3.0, -1.5]


def test_parse_skips_text_that_is_no_number():
    assert crossings.parse_log("vector = v(ifp)\nerror = none\n") == {}


def test_read_run_takes_run_and_post_logs(tmp_path):
    run = tmp_path / "spec" / "cmloop" / "slow_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text("crest_gate_v = 0.82\n")
    (run / "post.log").write_text("phase_margin_deg = 77.40\n")
    figures = crossings.read_run(str(tmp_path), "cmloop", "slow_hot")
    assert figures == {"crest_gate_v": [0.82], "phase_margin_deg": [77.4]}


def test_read_run_fails_without_a_log(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(str(tmp_path), "conv", "slow_hot")


def test_read_run_fails_on_a_log_with_no_figure(tmp_path):
    run = tmp_path / "spec" / "conv" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("ngspice: Error: no such vector\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(str(tmp_path), "conv", "tt")


# JUDGEMENT
def test_judge_min_and_max():
    verdicts = crossings.judge(ROWS, "conv", {"cg_db": [3.9], "power_mw": [1.3], "if_freq_mhz": [5.0]})
    met = {row: ok for row, _, _, ok in verdicts}
    assert met == {"conversion_gain": False, "power": True, "function": True}


def test_judge_a_window_both_sides():
    low = crossings.judge(ROWS, "conv", {"if_freq_mhz": [4.8]})
    high = crossings.judge(ROWS, "conv", {"if_freq_mhz": [5.2]})
    assert [ok for row, _, _, ok in low if row == "function"] == [False]
    assert [ok for row, _, _, ok in high if row == "function"] == [False]


def test_judge_every_print_must_hold_in_either_order():
    for values in ([12.0, 3.0], [3.0, 12.0]):
        verdict = crossings.judge(ROWS, "conv", {"cg_db": values})[0]
        assert verdict[0] == "conversion_gain" and verdict[1] == 3.0 and verdict[3] is False
    for values in ([1.0, 4.5], [4.5, 1.0]):
        verdict = crossings.judge(ROWS, "startup", {"settle_us": values})[0]
        assert verdict[1] == 4.5 and verdict[3] is True


def test_judge_a_missing_figure_is_a_miss():
    verdicts = crossings.judge(ROWS, "startup", {})
    assert verdicts[0][3] is False and math.isnan(verdicts[0][1])


def test_judge_reads_only_its_bench():
    assert [row for row, *_ in crossings.judge(ROWS, "startup", {"settle_us": [3.0]})] == ["startup"]


def test_locked_rows_are_read():
    rows = crossings.read_rows(os.path.join(crossings.ROOT, crossings.LIMITS))
    assert "conversion_gain" in [row["name"] for row in rows]
    assert "noise_figure" not in [row["name"] for row in rows]


def test_rows_for_named_corners_are_not_judged_at_a_crossing():
    rows = crossings.read_rows(os.path.join(crossings.ROOT, crossings.LIMITS))
    names = [row["name"] for row in rows]
    assert "power" not in names and "lo2_leakage" not in names
    assert "supply_rejection" not in names and "input_p1db" in names


def test_project_rows_come_from_every_configuration(tmp_path):
    (tmp_path / "block.toml").write_text('[[spec]]\nname = "shift"\nfigure = "blk.shift_v"\nmin = 0.11\n'
                                         '[[spec]]\nname = "typical"\nfigure = "blk.power_mw"\nmax = 1\ncorners = ["tt"]\n')
    (tmp_path / "block.limits.toml").write_text('[[spec]]\nname = "locked"\nfigure = "blk.x"\nmin = 0\n')
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    assert [row["name"] for row in crossings.project_rows(str(tmp_path))] == ["shift"]
    (tmp_path / "broken.toml").write_text("[[spec]\n")
    with pytest.raises(Exception):
        crossings.project_rows(str(tmp_path))
