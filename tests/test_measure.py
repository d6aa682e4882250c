import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


# COMPRESSION POINT
def test_p1db_interpolates_between_levels():
    # drop of 0.5 dB at -22 and 1.5 dB at -18 puts the point half way
    p1db, bounded = measure.input_p1db([-22, -18, -14], [9.5, 8.5, 7.0], 10.0)
    assert bounded and p1db == pytest.approx(-20.0, abs=1e-9)


def test_p1db_order_of_levels_does_not_matter():
    forward = measure.input_p1db([-22, -18, -14], [9.8, 9.4, 8.6], 10.0)
    backward = measure.input_p1db([-14, -18, -22], [8.6, 9.4, 9.8], 10.0)
    assert forward == backward
    assert forward[0] == pytest.approx(-18 + 4 * (0.4 / 0.8))


def test_p1db_gain_expansion_is_not_compression():
    p1db, bounded = measure.input_p1db([-22, -18, -14], [10.2, 10.5, 10.1], 10.0)
    assert not bounded and p1db == -14


def test_p1db_first_level_already_compressed():
    assert measure.input_p1db([-22, -18], [8.0, 7.0], 10.0) == (-22, True)


def test_p1db_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.input_p1db([-22, -18], [9.0], 10.0)
    with pytest.raises(measure.MeasureError):
        measure.input_p1db([-22, -18], [9.0, float("nan")], 10.0)


# PHASE MARGIN
def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def sweep(function, start=1e3, stop=1e10, points=2000):
    frequencies = [start * (stop / start) ** (k / (points - 1)) for k in range(points)]
    return frequencies, [function(f) for f in frequencies]


def test_phase_margin_of_known_two_pole_loop():
    # dc gain 100, poles at 1 kHz and 100 kHz: crossing near 78.6 kHz, margin 51.8 degrees
    frequencies, gains = sweep(lambda f: two_pole(f, 100.0, 1e3, 1e5))
    margin, crossing = measure.phase_margin(frequencies, gains)
    exact_crossing = None
    low, high = 1e3, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, 100.0, 1e3, 1e5)) > 1:
            low = middle
        else:
            high = middle
    exact_crossing = low
    exact_margin = 180 + math.degrees(cmath.phase(two_pole(exact_crossing, 100.0, 1e3, 1e5)))
    assert crossing == pytest.approx(exact_crossing, rel=1e-3)
    assert margin == pytest.approx(exact_margin, abs=0.2)


def test_phase_margin_unwraps_past_minus_180():
    # three equal poles with high gain: unstable, the margin must come out negative
    frequencies, gains = sweep(lambda f: 1000.0 / (1 + 1j * f / 1e4) ** 3)
    margin, _ = measure.phase_margin(frequencies, gains)
    assert margin < -30


def test_phase_margin_rejects_positive_feedback():
    frequencies, gains = sweep(lambda f: -two_pole(f, 100.0, 1e3, 1e5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, gains)


def test_double_injection_recovers_loop_gain():
    # a loop with gain -A from forward node y to return node x, source impedance Zs at x and
    # load impedance Zl at y; the voltage and current ratios alone are both wrong here
    gain, source, load = 20.0, 300.0, 700.0
    # voltage run by nodal analysis, with v_y = v_x + 1
    v_x = -(1 / load + gain / source) / (1 / source + gain / source + 1 / load)
    v_y = v_x + 1
    voltage_ratio = -v_x / v_y
    # current run: probe shorted, 1 A into x; currents out to return side and forward side
    v = 1 / (1 / load + (1 + gain) / source)
    forward = v / load
    through = -forward
    current_ratio = (1 + through) / (-through)
    true_gain = gain * load / (load + source)
    assert measure.loop_gain(voltage_ratio, current_ratio) == pytest.approx(true_gain, rel=1e-9)
    assert voltage_ratio != pytest.approx(true_gain, rel=0.05)


# SETTLING
def test_settle_time_of_exponential():
    times = [k * 0.01 for k in range(2001)]
    values = [1.0 - math.exp(-(time - 1.0)) if time > 1 else 0.0 for time in times]
    settle, final = measure.settle_time(times, values, 1.0, 0.02)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(math.log(50), abs=0.02)


def test_settle_time_rejects_unsettled_record():
    times = [k * 0.01 for k in range(200)]
    values = [time for time in times]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.0, 0.02)


def test_settle_time_against_absolute_band():
    # 0.4 V step with a 0.5 us time constant enters a 1 mV band after 0.5 * ln(400) us
    times = [k * 0.005 for k in range(2001)]
    values = [0.4 * (1.0 - math.exp(-(time - 1.0) / 0.5)) if time > 1 else 0.0 for time in times]
    settle, _ = measure.settle_time(times, values, 1.0, 0.0, band=1e-3)
    assert settle == pytest.approx(0.5 * math.log(400), abs=0.01)


def test_settle_time_rejects_non_finite_values():
    times = [k * 0.01 for k in range(100)]
    values = [1.0] * 99 + [float("nan")]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.0, 0.02, band=1e-3)


def test_last_settled_picks_the_latest_in_either_order():
    assert measure.last_settled({"vblo": 3.2, "vbrn": 1.6}) == ("vblo", 3.2)
    assert measure.last_settled({"vbrn": 1.6, "vblo": 3.2}) == ("vblo", 3.2)
    with pytest.raises(measure.MeasureError):
        measure.last_settled({})


def test_post_startup_names_the_last_node(tmp_path, capsys):
    times = [k * 1e-8 for k in range(801)]

    def write(name, columns):
        with open(tmp_path / name, "w") as handle:
            for index, time in enumerate(times):
                handle.write(" ".join(f"{value:.9e}" for value in [time] + [column[index] for column in columns]) + "\n")

    def step(tau_us):
        return [0.5 * (1.0 - math.exp(-max(time * 1e6 - 1.0, 0.0) / tau_us)) + 0.1 for time in times]

    (tmp_path / "run.log").write_text("t_vdd90_us = 1.0\n")
    write("startup.txt", [step(0.2), step(0.2)])
    for node in measure.WATCHED_NODES:
        write(f"node_{node}.txt", [step(0.5 if node == "vbrn" else 0.2)])
    measure.post_startup(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_last_node_us"]) == pytest.approx(0.5 * math.log(500), abs=0.02)
    assert float(figures["settle_node_vblo_us"]) == pytest.approx(0.2 * math.log(500), abs=0.02)

    (tmp_path / "node_vbrn.txt").write_text("0 0.1\n1e-8 garbled\n")
    with pytest.raises(measure.MeasureError):
        measure.post_startup(str(tmp_path))
    (tmp_path / "node_vbrn.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_startup(str(tmp_path))


def test_read_figures_and_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db_m40 = 10.5\nnot a figure\ncg_db = -3e-1\n")
    figures = measure.read_figures(str(log))
    assert figures == {"gain_db_m40": 10.5, "cg_db": -0.3}
    with pytest.raises(measure.MeasureError):
        measure.need(figures, "gain_db_m22")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(str(tmp_path / "absent.log"))


def test_read_table_rejects_garbled_file(tmp_path):
    table = tmp_path / "data.txt"
    table.write_text("1 2 3 4\n1 2 x 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(table), 4)


# NOISE FIGURE
def noiseless_if(count):
    return [(0.0, {"xload": 0.0}) for _ in range(count)]


def test_noise_figure_of_noiseless_mixer_is_zero_db():
    rf = [(2.0, {"rsrfp": math.sqrt(2.0), "rsrfn": math.sqrt(2.0)})] * 3
    figure, _ = measure.noise_figure(noiseless_if(3), rf, 10.0, 27.0, ["rsrfp", "rsrfn"])
    assert figure == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_doubles_with_matched_termination():
    # a termination as noisy as the source at the gates gives 3 dB
    rf = [(2.0, {"rsrfp": 1.0, "rsrfn": 1.0, "xrt": math.sqrt(2.0)})] * 2
    figure, _ = measure.noise_figure(noiseless_if(2), rf, 10.0, 27.0, ["rsrfp", "rsrfn"])
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_figure_adds_if_noise_against_converted_source():
    gain_db, temperature = 6.0, 27.0
    source_at_if = 2 * 10 ** (gain_db / 10) * measure.BOLTZMANN * 300.15 * 100.0
    # IF noise equal to the converted source noise in one state and three times it in the other
    if_states = [(math.sqrt(source_at_if), {"xa": math.sqrt(source_at_if)}),
                 (math.sqrt(3 * source_at_if), {"xb": math.sqrt(3 * source_at_if)})]
    rf = [(1.0, {"rsrfp": 1.0})] * 2
    figure, shares = measure.noise_figure(if_states, rf, gain_db, temperature, ["rsrfp", "rsrfn"])
    assert figure == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert shares["xa"] == pytest.approx(0.25) and shares["xb"] == pytest.approx(0.75)


def test_noise_figure_rejects_missing_source_or_states():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure(noiseless_if(1), [(1.0, {"xrt": 1.0})], 10.0, 27.0, ["rsrfp"])
    with pytest.raises(measure.MeasureError):
        measure.noise_figure([], [], 10.0, 27.0, ["rsrfp"])


def test_read_noise_needs_a_summary(tmp_path):
    summary = tmp_path / "noise.txt"
    summary.write_text("frequency = 5e6\nonoise_r1 = 2e-9\nonoise_r1_thermal = 2e-9\n"
                       "onoise_n.xm1.nsg13_lv_nmos = 1e-9\nonoise_n.xm1.nsg13_lv_nmos_flicker = 5e-10\n"
                       "onoise_n.xr2.nr1_end 1 thermal = 1e-10\nonoise_spectrum = 3e-9\n")
    total, devices = measure.read_noise(str(summary))
    assert total == 3e-9 and devices == {"r1": 2e-9, "n.xm1.nsg13_lv_nmos": 1e-9}
    empty = tmp_path / "empty.txt"
    empty.write_text("frequency = 5e6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_noise(str(empty))


def write_startup_records(path, taus):
    times = [k * 1e-8 for k in range(801)]

    def write(name, values):
        with open(path / name, "w") as handle:
            for time, value in zip(times, values):
                handle.write(f"{time:.9e} {value:.9e}\n")

    def step(tau_us):
        return [0.5 * (1.0 - math.exp(-max(time * 1e6 - 1.0, 0.0) / tau_us)) + 0.1 for time in times]

    (path / "run.log").write_text("t_vdd90_us = 1.0\n")
    with open(path / "startup.txt", "w") as handle:
        for time, value in zip(times, step(0.2)):
            handle.write(f"{time:.9e} {value:.9e} {value:.9e}\n")
    for node in measure.WATCHED_NODES:
        write(f"node_{node}.txt", step(taus.get(node, 0.2)))


def output_figures(path, capsys):
    measure.post_startup(str(path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_post_startup_output_settles_in_a_5_mv_band(tmp_path, capsys):
    write_startup_records(tmp_path, {"buffer_gates": 0.6})
    figures = output_figures(tmp_path, capsys)
    assert float(figures["settle_output_us"]) == pytest.approx(0.6 * math.log(100), abs=0.02)


def test_post_startup_output_takes_the_slower_node_in_either_order(tmp_path, capsys):
    write_startup_records(tmp_path, {"vbuf": 0.3, "buffer_gates": 0.1})
    assert float(output_figures(tmp_path, capsys)["settle_output_us"]) == pytest.approx(0.3 * math.log(100), abs=0.02)
    write_startup_records(tmp_path, {"vbuf": 0.1, "buffer_gates": 0.3})
    assert float(output_figures(tmp_path, capsys)["settle_output_us"]) == pytest.approx(0.3 * math.log(100), abs=0.02)


def test_post_startup_unsettled_output_is_not_measured(tmp_path, capsys):
    write_startup_records(tmp_path, {"buffer_gates": 3.0})
    with pytest.raises(measure.UnsettledError):
        measure.post_startup(str(tmp_path))
    assert "settle_output_us" not in capsys.readouterr().out
