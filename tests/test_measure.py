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


# QUADRATURE FIT
def high_pass_from_rest(times, amplitude, phase, frequency, tau):
    """A sine that starts at t = 0, through a first-order high-pass from rest: the steady state plus
    the decaying term that makes the output equal the input at t = 0."""
    omega = 2 * math.pi * frequency
    response = 1j * omega * tau / (1 + 1j * omega * tau)
    steady = [abs(response) * amplitude * math.sin(omega * t + phase + cmath.phase(response)) for t in times]
    start = amplitude * math.sin(phase) - abs(response) * amplitude * math.sin(phase + cmath.phase(response))
    return [value + start * math.exp(-t / tau) for value, t in zip(steady, times)], response


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + step * k for k in range(count + 1)]


@pytest.mark.parametrize("start_phase_deg", [0, 37, 90, 145, 260])
def test_fit_reads_two_tones_through_high_pass_from_rest(start_phase_deg):
    # two tones exactly 90 degrees apart through 0.41 us from rest, read in a 400 to 600 ns window
    times = grid(400e-9, 600e-9, 20e-12)
    phase_i = math.radians(start_phase_deg)
    wave_i, response = high_pass_from_rest(times, 0.01, phase_i, 5e6, 0.41e-6)
    wave_q, _ = high_pass_from_rest(times, 0.01, phase_i + math.pi / 2, 5e6, 0.41e-6)
    fitted_i = measure.fit_tone(times, wave_i, 5e6)
    fitted_q = measure.fit_tone(times, wave_q, 5e6)
    figures = measure.quadrature_figures(fitted_i, fitted_q, 0.01)
    assert abs(figures["q_phase_deg"] - 90.0) < 0.05
    assert figures["phase_error_deg"] < 0.05
    assert figures["gain_imbalance_db"] < 0.01
    expected_db = 20 * math.log10(abs(response))
    assert abs(figures["cg_i_db"] - expected_db) < 0.01
    assert abs(figures["cg_q_db"] - expected_db) < 0.01


@pytest.mark.parametrize("decay_on", ["i", "q"])
def test_fit_removes_a_decay_as_large_as_the_tone(decay_on):
    # a decaying term as large as the tone on one channel only, which a one-period integral of the
    # 400 to 600 ns window reads as a few percent of error between the channels
    times = grid(400e-9, 600e-9, 20e-12)
    omega = 2 * math.pi * 5e6
    decay = [0.01 * math.exp(-t / 0.41e-6) for t in times]
    wave_i = [0.01 * math.sin(omega * t) for t in times]
    wave_q = [0.01 * math.cos(omega * t) for t in times]
    if decay_on == "i":
        wave_i = [value + extra for value, extra in zip(wave_i, decay)]
    else:
        wave_q = [value + extra for value, extra in zip(wave_q, decay)]

    def integral(values):
        total = sum(v * cmath.exp(-1j * omega * t) for t, v in zip(times[:-1], values[:-1]))
        return 2 * total / (len(values) - 1)
    plain = measure.quadrature_figures(integral(wave_i), integral(wave_q), 0.01)
    assert plain["phase_error_deg"] > 0.5 or plain["gain_imbalance_db"] > 0.1
    fitted = measure.quadrature_figures(measure.fit_tone(times, wave_i, 5e6), measure.fit_tone(times, wave_q, 5e6), 0.01)
    assert fitted["phase_error_deg"] < 0.05
    assert fitted["gain_imbalance_db"] < 0.01


def test_fit_of_known_tone_gives_amplitude_and_sign_of_phase():
    times = grid(0, 200e-9, 20e-12)
    omega = 2 * math.pi * 5e6
    values = [0.3 * math.cos(omega * t - math.radians(40)) + 0.1 + 2e5 * t for t in times]
    phasor = measure.fit_tone(times, values, 5e6)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-6)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(-40, abs=1e-4)


def test_q_behind_i_is_a_phase_error_of_180_degrees():
    # exchanged LO ports put Q 90 degrees behind I
    figures = measure.quadrature_figures(1.0, -1j, 1.0)
    assert figures["q_phase_deg"] == pytest.approx(-90.0)
    assert figures["phase_error_deg"] == pytest.approx(180.0)
    assert figures["image_rejection_db"] < -100


def test_q_ahead_of_i_is_the_wanted_sign():
    figures = measure.quadrature_figures(1.0, 1j, 1.0)
    assert figures["q_phase_deg"] == pytest.approx(90.0)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("phase_deg", [88.0, 92.0])
def test_phase_error_is_a_distance_either_side(phase_deg):
    phasor_q = cmath.rect(1.0, math.radians(phase_deg))
    assert measure.quadrature_figures(1.0, phasor_q, 1.0)["phase_error_deg"] == pytest.approx(2.0)


@pytest.mark.parametrize("gains", [(1.0, 1.122), (1.122, 1.0)])
def test_imbalance_and_weaker_channel_in_both_orders(gains):
    figures = measure.quadrature_figures(gains[0], 1j * gains[1], 0.5)
    assert figures["gain_imbalance_db"] == pytest.approx(20 * math.log10(1.122))
    assert figures["cg_min_db"] == pytest.approx(20 * math.log10(1.0 / 0.5))


def test_image_rejection_of_one_db_and_two_degrees():
    # 1 dB and 2 degrees give 4.5016 / 0.01626, 24.4 dB
    assert measure.image_rejection_db(1.122, 2.0) == pytest.approx(24.4, abs=0.05)
    assert measure.image_rejection_db(1.122, -2.0) == measure.image_rejection_db(1.122, 2.0)


def test_fit_rejects_short_garbled_or_unequal_records():
    times = grid(0, 100e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.fit_tone(times, [0.0] * len(times), 5e6)       # half a period
    times = grid(0, 200e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.fit_tone(times, [0.0] * (len(times) - 1), 5e6)
    values = [math.sin(t * 1e7) for t in times]
    values[5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.fit_tone(times, values, 5e6)


def write_iq_run(directory, log, table):
    (directory / "run.log").write_text(log)
    if table is not None:
        (directory / "iq_window.txt").write_text(table)


def iq_table(phase_q_deg):
    omega = 2 * math.pi * 5e6
    lines = []
    for t in grid(400e-9, 600e-9, 100e-12):
        vi = 0.02 * math.cos(omega * t)
        vq = 0.02 * math.cos(omega * t + math.radians(phase_q_deg))
        lines.append(f"{t:.6e} {vi:.9e} {vq:.9e}")
    return "\n".join(lines) + "\n"


IQ_LOG = "window_start_ns = 400\nwindow_stop_ns = 600\nrf_source_v = 0.005\n"


def test_post_iq_prints_the_pair_figures(tmp_path, capsys):
    write_iq_run(tmp_path, IQ_LOG, iq_table(90.0))
    measure.post_iq(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["cg_i_db"]) == pytest.approx(20 * math.log10(4.0), abs=1e-3)
    assert float(figures["q_phase_deg"]) == pytest.approx(90.0, abs=1e-3)


def test_post_iq_fails_on_a_missing_record_or_figure(tmp_path):
    write_iq_run(tmp_path, IQ_LOG, None)
    with pytest.raises(measure.MeasureError):
        measure.post_iq(str(tmp_path))
    write_iq_run(tmp_path, "window_start_ns = 400\nrf_source_v = 0.005\n", iq_table(90.0))
    with pytest.raises(measure.MeasureError):
        measure.post_iq(str(tmp_path))


def test_post_iq_fails_on_a_garbled_record(tmp_path):
    table = iq_table(90.0).splitlines()
    table[10] = "4.1e-7 0.01 garbled"
    write_iq_run(tmp_path, IQ_LOG, "\n".join(table) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.post_iq(str(tmp_path))


# START-UP OF THE PAIR
def write_iq_startup_records(path, taus, mode_taus=(0.2, 0.2)):
    times = [k * 1e-8 for k in range(801)]

    def step(tau_us):
        return [0.5 * (1.0 - math.exp(-max(time * 1e6 - 1.0, 0.0) / tau_us)) + 0.1 for time in times]

    (path / "run.log").write_text("t_vdd90_us = 1.0\n")
    current, mode_i, mode_q = step(0.2), step(mode_taus[0]), step(mode_taus[1])
    with open(path / "startup.txt", "w") as handle:
        for row in zip(times, current, mode_i, mode_q):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    for node in measure.IQ_WATCHED_NODES + measure.IQ_OUTPUT_NODES:
        with open(path / f"node_{node}.txt", "w") as handle:
            for time, value in zip(times, step(taus.get(node, 0.1))):
                handle.write(f"{time:.9e} {value:.9e}\n")


def iq_startup_figures(path, capsys):
    measure.post_iq_startup(str(path))
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line), out


def test_post_iq_startup_takes_the_later_core_in_either_order(tmp_path, capsys):
    # a 5 mV band on a 0.5 V step of time constant tau is reached after tau ln(100)
    write_iq_startup_records(tmp_path, {"vbuf_i": 0.6, "buffer_gates_q": 0.3})
    figures, out = iq_startup_figures(tmp_path, capsys)
    assert float(figures["settle_pair_us"]) == pytest.approx(0.6 * math.log(100), abs=0.02)
    assert "vbuf_i is the last to settle" in out
    write_iq_startup_records(tmp_path, {"vbuf_i": 0.3, "buffer_gates_q": 0.6})
    figures, out = iq_startup_figures(tmp_path, capsys)
    assert float(figures["settle_pair_us"]) == pytest.approx(0.6 * math.log(100), abs=0.02)
    assert "buffer_gates_q is the last to settle" in out


def test_post_iq_startup_watches_each_core_if_common_mode(tmp_path, capsys):
    # 2% of a 0.6 V final is reached after tau ln(0.5 / 0.012)
    write_iq_startup_records(tmp_path, {}, mode_taus=(0.2, 0.9))
    figures, out = iq_startup_figures(tmp_path, capsys)
    assert float(figures["settle_pair_us"]) == pytest.approx(0.9 * math.log(0.5 / 0.012), abs=0.03)
    assert "if_cm_q is the last to settle" in out


def test_post_iq_startup_fails_on_unsettled_output_or_missing_node(tmp_path, capsys):
    write_iq_startup_records(tmp_path, {"buffer_gates_i": 3.0})
    with pytest.raises(measure.UnsettledError):
        measure.post_iq_startup(str(tmp_path))
    assert "settle_pair_us" not in capsys.readouterr().out
    write_iq_startup_records(tmp_path, {})
    os.remove(tmp_path / "node_vbuf_q.txt")
    with pytest.raises(measure.MeasureError):
        measure.post_iq_startup(str(tmp_path))


# INPUT COMPRESSION OF THE PAIR
def write_iq_p1db_run(path, gains_i, gains_q, skip=None):
    omega = 2 * math.pi * 5e6
    log = ["window_start_ns = 400", "window_stop_ns = 600"]
    for level, gain_i, gain_q in zip(measure.P1DB_LEVELS_DBM, gains_i, gains_q):
        source = math.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
        log.append(f"rf_source_v_m{-level} = {source:.9e}")
        if level == skip:
            continue
        with open(path / f"iq_m{-level}.txt", "w") as handle:
            for t in grid(400e-9, 600e-9, 100e-12):
                vi = source * 10 ** (gain_i / 20) * math.cos(omega * t)
                vq = source * 10 ** (gain_q / 20) * math.sin(omega * t)
                handle.write(f"{t:.6e} {vi:.9e} {vq:.9e}\n")
    (path / "run.log").write_text("\n".join(log) + "\n")


def test_post_iq_p1db_reads_each_channel_in_either_order(tmp_path, capsys):
    # I drops 0.5 dB at -22 and 1.5 dB at -18 dBm: 1 dB at -20 dBm; Q drops 1 dB at exactly -14 dBm
    write_iq_p1db_run(tmp_path, [10.0, 9.5, 8.5, 7.0], [10.0, 9.9, 9.6, 9.0])
    measure.post_iq_p1db(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["ip1db_i_dbm"]) == pytest.approx(-20.0, abs=0.01)
    assert float(figures["ip1db_q_dbm"]) == pytest.approx(-14.0, abs=0.01)
    write_iq_p1db_run(tmp_path, [10.0, 9.9, 9.6, 9.0], [10.0, 9.5, 8.5, 7.0])
    measure.post_iq_p1db(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["ip1db_i_dbm"]) == pytest.approx(-14.0, abs=0.01)
    assert float(figures["ip1db_q_dbm"]) == pytest.approx(-20.0, abs=0.01)


def test_post_iq_p1db_fails_on_a_missing_level(tmp_path):
    write_iq_p1db_run(tmp_path, [10.0, 9.5, 8.5, 7.0], [10.0, 9.9, 9.6, 9.0], skip=-18)
    with pytest.raises(measure.MeasureError):
        measure.post_iq_p1db(str(tmp_path))


# CM LOOPS OF THE PAIR
def write_loop_records(path, prefix, dc_gain):
    # forward 1 and return -T in the voltage run give Tv = T; a current run whose through current
    # is -1 / (1 + Ti) with Ti = 1e9 makes the combined loop gain T to one part in 1e8
    frequencies, gains = sweep(lambda f: two_pole(f, dc_gain, 1e3, 1e5), points=600)
    with open(path / f"{prefix}_v.txt", "w") as handle:
        for frequency, gain in zip(frequencies, gains):
            handle.write(f"{frequency:.9e} 1 0 {-gain.real:.12e} {-gain.imag:.12e}\n")
    through = -1.0 / (1.0 + 1e9)
    with open(path / f"{prefix}_i.txt", "w") as handle:
        for frequency in frequencies:
            handle.write(f"{frequency:.9e} {through:.12e} 0\n")
    return frequencies, gains


def test_post_iq_cmloop_gives_each_core_its_least_margin_in_either_order(tmp_path, capsys):
    margins = {}
    for gain in (30.0, 300.0):
        frequencies, gains = sweep(lambda f: two_pole(f, gain, 1e3, 1e5), points=600)
        margins[gain] = measure.phase_margin(frequencies, gains)[0]
    assert margins[300.0] < margins[30.0] - 10
    for rest, crest in ((30.0, 300.0), (300.0, 30.0)):
        write_loop_records(tmp_path, "loop_i_rest", rest)
        write_loop_records(tmp_path, "loop_i_crest", crest)
        write_loop_records(tmp_path, "loop_q_rest", 30.0)
        write_loop_records(tmp_path, "loop_q_crest", 30.0)
        measure.post_iq_cmloop(str(tmp_path))
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["phase_margin_i_deg"]) == pytest.approx(margins[300.0], abs=0.05)
        assert float(figures["phase_margin_q_deg"]) == pytest.approx(margins[30.0], abs=0.05)


def test_post_iq_cmloop_fails_on_a_missing_sweep(tmp_path):
    for prefix in ("loop_i_rest", "loop_i_crest", "loop_q_rest"):
        write_loop_records(tmp_path, prefix, 30.0)
    with pytest.raises(measure.MeasureError):
        measure.post_iq_cmloop(str(tmp_path))
