import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_bench as bench  # noqa: E402


def sampled(function, stop=600e-9, step=0.1e-9):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    return times, [function(t) for t in times]


# TONE AMPLITUDE
def test_tone_reads_a_known_sine():
    times, values = sampled(lambda t: 0.3 * math.sin(2 * math.pi * 5e6 * t + 0.4) + 0.7)
    assert bench.tone(times, values, 5e6, 400e-9, 600e-9) == pytest.approx(0.3, rel=1e-3)


def test_tone_separates_two_tones():
    times, values = sampled(lambda t: 0.2 * math.cos(2 * math.pi * 5e6 * t) + 0.05 * math.cos(2 * math.pi * 4e6 * t),
                            stop=1200e-9)
    assert bench.tone(times, values, 5e6, 200e-9, 1200e-9) == pytest.approx(0.2, rel=1e-3)
    assert bench.tone(times, values, 4e6, 200e-9, 1200e-9) == pytest.approx(0.05, rel=1e-3)
    assert bench.tone(times, values, 6e6, 200e-9, 1200e-9) < 1e-4


def test_tone_refuses_garbled_input():
    times, values = sampled(lambda t: math.sin(2 * math.pi * 5e6 * t))
    with pytest.raises(bench.BenchError):
        bench.tone(times[:-1], values, 5e6, 400e-9, 600e-9)
    with pytest.raises(bench.BenchError):
        bench.tone(times, values, 5e6, 600e-9, 400e-9)
    with pytest.raises(bench.BenchError):
        bench.tone(times, values, 5e6, 700e-9, 800e-9)
    values[4500] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.tone(times, values, 5e6, 400e-9, 600e-9)


# TWO-TONE INTERCEPT
def test_iip3_from_known_products():
    # products 40 dB under the fundamentals at -30 dBm put the intercept 20 dB higher
    assert bench.iip3_dbm(-30.0, [1.0, 1.0], [0.01, 0.01]) == pytest.approx(-10.0)


def test_iip3_takes_the_worse_side_in_either_order():
    first = bench.iip3_dbm(-30.0, [1.0, 1.0], [0.01, 0.02])
    second = bench.iip3_dbm(-30.0, [1.0, 1.0], [0.02, 0.01])
    assert first == second == pytest.approx(-30.0 + 10 * math.log10(50))


def test_iip3_refuses_a_missing_tone():
    with pytest.raises(bench.BenchError):
        bench.iip3_dbm(-30.0, [1.0, 1.0], [0.0, 0.01])
    with pytest.raises(bench.BenchError):
        bench.iip3_dbm(-30.0, [1.0], [0.01, 0.01])


# LO STATE AVERAGES
def test_phase_mean_and_second_harmonic_of_known_functions():
    phases = [math.radians(phase) for phase in bench.PHASES_DEG]
    constant = [2.5 for _ in phases]
    assert bench.phase_mean(constant) == pytest.approx(2.5)
    assert bench.second_harmonic(constant) == pytest.approx(0.0, abs=1e-12)
    wave = [1.0 + 0.4 * math.cos(2 * phase) for phase in phases]
    assert bench.phase_mean(wave) == pytest.approx(1.0)
    assert bench.second_harmonic(wave) == pytest.approx(0.4)
    inverted = [1.0 - 0.4 * math.cos(2 * phase) for phase in phases]
    assert bench.second_harmonic(inverted) == pytest.approx(-0.4)


def test_phase_mean_refuses_a_missing_state():
    with pytest.raises(bench.BenchError):
        bench.phase_mean([1.0, 2.0, 3.0])


def test_fit_even_recovers_coefficients():
    offsets = [0.0, 0.1, 0.2, 0.3, 0.45]
    values = [1.0 + 2.0 * x ** 2 - 3.0 * x ** 4 for x in offsets]
    assert bench.fit_even(offsets, values) == pytest.approx([1.0, 2.0, -3.0], abs=1e-9)
    with pytest.raises(bench.BenchError):
        bench.fit_even([0.1, 0.2], [1.0, 2.0])


# RUN LOGS AND HEADERS
def test_need_refuses_missing_and_garbled_figures():
    figures = bench.read_figures("cg_db = 12.5\nlo_bias_v = nan\nnoise line\n")
    assert bench.need(figures, "cg_db") == [12.5]
    with pytest.raises(bench.BenchError):
        bench.need(figures, "lo_bias_v")
    with pytest.raises(bench.BenchError):
        bench.need(figures, "if_cm_v")


def test_mismatch_header_switches_sections_and_seed():
    header = "\n".join([
        "* tt",
        ".lib /kit/models/cornerMOSlv.lib mos_tt",
        ".lib /kit/models/cornerRES.lib res_typ",
        ".lib /kit/models/cornerDIO.lib dio_tt",
        ".option seed=1 ",
    ])
    lines = bench.mismatch_header(header, 4).splitlines()
    assert lines[1].endswith("mos_tt_mismatch")
    assert lines[2].endswith("res_typ_mismatch")
    assert lines[3].endswith("dio_tt")
    assert lines[4] == ".option seed=4"


def test_available_amplitude_of_zero_dbm():
    assert bench.available_amplitude(0.0) == pytest.approx(0.4472, rel=1e-3)
    assert bench.available_amplitude(-40.0) == pytest.approx(0.004472, rel=1e-3)
