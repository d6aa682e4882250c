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
def test_parse_reads_the_bench_line():
    text = "noise\nconv slow_hot: cg_db=12.5, if_freq_mhz=4.997, power_mw=1.2e0\nrow ..."
    figures = crossings.parse_line(text, "conv", "slow_hot")
    assert figures == {"cg_db": 12.5, "if_freq_mhz": 4.997, "power_mw": 1.2}


def test_parse_keeps_sign_and_exponent():
    figures = crossings.parse_line("conv tt: com_min_v=-1.5e-3", "conv", "tt")
    assert figures["com_min_v"] == pytest.approx(-0.0015)


def test_parse_fails_without_the_line():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_line("conv tt: ngspice error only\n", "conv", "slow_hot")


def test_parse_fails_on_a_garbled_line():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_line("conv tt: ngspice: Error: no such vector", "conv", "tt")


# JUDGEMENT
def test_judge_min_and_max():
    verdicts = crossings.judge(ROWS, "conv", {"cg_db": 3.9, "power_mw": 1.3, "if_freq_mhz": 5.0})
    met = {row: ok for row, _, _, ok in verdicts}
    assert met == {"conversion_gain": False, "power": True, "function": True}


def test_judge_a_window_both_sides():
    low = crossings.judge(ROWS, "conv", {"if_freq_mhz": 4.8})
    high = crossings.judge(ROWS, "conv", {"if_freq_mhz": 5.2})
    assert [ok for row, _, _, ok in low if row == "function"] == [False]
    assert [ok for row, _, _, ok in high if row == "function"] == [False]


def test_judge_a_missing_figure_is_a_miss():
    verdicts = crossings.judge(ROWS, "startup", {})
    assert verdicts[0][3] is False and math.isnan(verdicts[0][1])


def test_judge_reads_only_its_bench():
    assert [row for row, *_ in crossings.judge(ROWS, "startup", {"settle_us": 3.0})] == ["startup"]


def test_locked_rows_are_read():
    rows = crossings.read_rows(os.path.join(crossings.ROOT, crossings.LIMITS))
    assert "conversion_gain" in [row["name"] for row in rows]
    assert "noise_figure" not in [row["name"] for row in rows]
