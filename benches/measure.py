#!/usr/bin/env python3
import cmath
import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasureError(Exception):
    pass


class UnsettledError(MeasureError):
    pass


# RUN LOG FIGURES
def read_pairs(path, pattern, what):
    """Name and number of every line that pattern matches, the last value of a name winning."""
    if not os.path.isfile(path):
        raise MeasureError(f"no {what} at {path}")
    pairs = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                pairs[match.group(1)] = float(match.group(2))
    return pairs


def read_figures(path):
    """Every 'name = number' line of a run log."""
    return read_pairs(path, FIGURE, "run log")


def need(figures, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


# INPUT 1 DB COMPRESSION
def input_p1db(levels_dbm, gains_db, small_signal_db):
    """Input level where gain falls 1 dB under its small-signal value, by linear interpolation
    between the measured levels. Returns (p1db, bounded) where bounded is False when even the
    highest level compresses less than 1 dB, and p1db is then that level, a lower bound."""
    if len(levels_dbm) != len(gains_db) or not levels_dbm:
        raise MeasureError("levels and gains differ in length")
    if not all(math.isfinite(value) for value in list(levels_dbm) + list(gains_db) + [small_signal_db]):
        raise MeasureError("non-finite level or gain")
    points = sorted(zip(levels_dbm, gains_db))
    previous_level, previous_drop = None, 0.0
    for level, gain in points:
        drop = small_signal_db - gain
        if drop >= 1.0:
            if previous_level is None:
                return level, True
            fraction = (1.0 - previous_drop) / (drop - previous_drop)
            return previous_level + fraction * (level - previous_level), True
        previous_level, previous_drop = level, drop
    return points[-1][0], False


# LOOP GAIN BY DOUBLE INJECTION
def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination of the voltage-injection ratio Tv and current-injection ratio Ti."""
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first fall of |T| through one, with that frequency.
    T is the loop gain signed so that negative feedback is positive at low frequency, and its
    phase is unwrapped from the lowest frequency."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("loop gain needs at least two points")
    if abs(gains[0]) <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if gains[0].real <= 0:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180.0) % 360.0 - 180.0)
    for index in range(1, len(gains)):
        upper, lower = abs(gains[index - 1]), abs(gains[index])
        if upper > 1.0 >= lower:
            fraction = math.log(upper) / (math.log(upper) - math.log(lower))
            f_low, f_high = frequencies[index - 1], frequencies[index]
            crossing = f_low * (f_high / f_low) ** fraction
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 180.0 + phase, crossing
    raise MeasureError("loop gain never falls through one")


# SETTLING
def settle_time(times, values, start, tolerance, band=None):
    """Time after start at which values enter and stay within tolerance (a fraction) of the mean of
    the last tenth of the record. A given band (same unit as values) replaces the fractional one."""
    if len(times) != len(values) or len(times) < 20:
        raise MeasureError("settling record too short")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite value in settling record")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - 0.1 * (times[-1] - times[0])]
    final = sum(tail) / len(tail)
    if band is None:
        band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("final value is zero")
    last_out = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_out = time
    if last_out is None:
        return 0.0, final
    if last_out >= times[-1] - 0.1 * (times[-1] - times[0]):
        raise UnsettledError("record ends before the signal settles")
    return last_out - start, final


def last_settled(settle_times):
    """Name and time of the entry that settles last."""
    if not settle_times:
        raise MeasureError("no settling times")
    name = max(settle_times, key=lambda key: settle_times[key])
    return name, settle_times[name]


def read_table(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs repeated), as lists of floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file at {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"unparsed line in {path}: {line.strip()}") from error
    if not rows or any(len(row) != columns for row in rows):
        raise MeasureError(f"{path} does not hold {columns} columns")
    return list(zip(*rows))


# BENCH POST STEPS
def post_p1db(directory):
    figures = read_figures(os.path.join(directory, "run.log"))
    small, g22, g18, g14 = need(figures, "gain_db_m40", "gain_db_m22", "gain_db_m18", "gain_db_m14")
    p1db, bounded = input_p1db([-22.0, -18.0, -14.0], [g22, g18, g14], small)
    if not bounded:
        print("note: compression under 1 dB at -14 dBm, so the figure is a lower bound")
    print(f"ip1db_dbm = {p1db:.3f}")


def state_margin(directory, prefix):
    """Phase margin, crossing and low-frequency loop gain from one state's two injection sweeps."""
    voltage = read_table(os.path.join(directory, f"{prefix}_v.txt"), 5)
    current = read_table(os.path.join(directory, f"{prefix}_i.txt"), 3)
    frequencies = voltage[0]
    gains = []
    for index in range(len(frequencies)):
        forward = complex(voltage[1][index], voltage[2][index])
        back = complex(voltage[3][index], voltage[4][index])
        through = complex(current[1][index], current[2][index])
        voltage_ratio = -back / forward
        current_ratio = (1.0 + through) / (-through)
        gains.append(loop_gain(voltage_ratio, current_ratio))
    margin, crossing = phase_margin(frequencies, gains)
    return margin, crossing, abs(gains[0])


def loop_margins(directory, core=""):
    """Each LO state's margin, crossing and loop gain, then the least margin, for one core's loop files
    (loop_STATE_* for the single mixer, loop_CORE_STATE_* for a core of the pair)."""
    tag = f"{core}_" if core else ""
    margins = []
    for state in ("rest", "crest"):
        margin, crossing, dc_gain = state_margin(directory, f"loop_{tag}{state}")
        print(f"pm_{tag}{state}_deg = {margin:.2f}")
        print(f"fu_{tag}{state}_mhz = {crossing / 1e6:.3f}")
        print(f"loop_dc_{tag}{state} = {dc_gain:.2f}")
        margins.append(margin)
    print(f"phase_margin_{tag}deg = {min(margins):.2f}")


def post_cmloop(directory):
    loop_margins(directory)


def post_iq_cmloop(directory):
    for core in "iq":
        loop_margins(directory, core)


# The bias nodes are judged against 1 mV, because 2% of VBLO would hide a 20% error in the stack current.
WATCHED_NODES = ("vblo", "lo_gates", "vbrn", "rf_gates", "com", "vbuf", "buffer_gates", "tap", "xcm", "vtr")
NODE_BAND_V = 1e-3

# The IF output's operating point is the buffer gates and VBUF. 5 mV at a follower gate moves the
# buffer's 5 MHz gain by about 0.0015 dB (blk_ifbuf prints gain_shift_5mv_db), because the sinks set
# the follower current, so the band holds the output level rather than the gain.
OUTPUT_NODES = ("vbuf", "buffer_gates")
OUTPUT_BAND_V = 5e-3


def post_startup(directory):
    figures = read_figures(os.path.join(directory, "run.log"))
    (supply_up,) = need(figures, "t_vdd90_us")
    times, current, common_mode = read_table(os.path.join(directory, "startup.txt"), 3)
    times_us = [time * 1e6 for time in times]
    current_settle, current_final = settle_time(times_us, current, supply_up, 0.02)
    mode_settle, mode_final = settle_time(times_us, common_mode, supply_up, 0.02)
    print(f"settle_current_us = {current_settle:.3f}")
    print(f"settle_if_cm_us = {mode_settle:.3f}")
    print(f"final_supply_ma = {current_final * 1e3:.4f}")
    print(f"final_if_cm_v = {mode_final:.4f}")
    print(f"settle_us = {max(current_settle, mode_settle):.3f}")

    # A node still moving at the end of the record is given the record's length and a note, so that
    # the diagnostic never costs the row its figure.
    node_settles = {}
    for node in WATCHED_NODES:
        node_times, node_values = read_table(os.path.join(directory, f"node_{node}.txt"), 2)
        node_times_us = [time * 1e6 for time in node_times]
        try:
            node_settles[node], _ = settle_time(node_times_us, node_values, supply_up, 0.0, band=NODE_BAND_V)
        except UnsettledError:
            print(f"note: {node} does not settle within the record")
            node_settles[node] = node_times_us[-1] - supply_up
        print(f"settle_node_{node}_us = {node_settles[node]:.3f}")
    node, time = last_settled(node_settles)
    print(f"note: {node} is the last node to settle within {NODE_BAND_V * 1e3:g} mV")
    print(f"settle_last_node_us = {time:.3f}")

    # The output row has no fallback: a node still moving at the end of the record leaves it unmeasured.
    output_settles = {}
    for node in OUTPUT_NODES:
        node_times, node_values = read_table(os.path.join(directory, f"node_{node}.txt"), 2)
        node_times_us = [time * 1e6 for time in node_times]
        output_settles[node], _ = settle_time(node_times_us, node_values, supply_up, 0.0, band=OUTPUT_BAND_V)
    node, time = last_settled(output_settles)
    print(f"note: {node} is the last output node to settle within {OUTPUT_BAND_V * 1e3:g} mV")
    print(f"settle_output_us = {time:.3f}")


# START-UP OF THE PAIR
# The pair settles when the supply current and each core's IF common mode are within 2% and each
# buffer's VBUF and gates within 5 mV, the single mixer's two start-up rows taken over both cores.
# The bias nodes are printed against 1 mV, as diagnostics.
IQ_SHARED_NODES = ("vblo", "vbrn", "rf_gates", "vtr")
IQ_CORE_NODES = ("lo_gates", "com", "vbuf", "buffer_gates", "tap", "xcm")
IQ_WATCHED_NODES = IQ_SHARED_NODES + tuple(f"{node}_{core}" for core in "iq" for node in IQ_CORE_NODES)
IQ_OUTPUT_NODES = tuple(f"{node}_{core}" for core in "iq" for node in OUTPUT_NODES)


def node_record(directory, node):
    times, values = read_table(os.path.join(directory, f"node_{node}.txt"), 2)
    return [time * 1e6 for time in times], values


def post_iq_startup(directory):
    figures = read_figures(os.path.join(directory, "run.log"))
    (supply_up,) = need(figures, "t_vdd90_us")
    times, current, mode_i, mode_q = read_table(os.path.join(directory, "startup.txt"), 4)
    times_us = [time * 1e6 for time in times]
    settles = {}
    settles["supply_current"], current_final = settle_time(times_us, current, supply_up, 0.02)
    settles["if_cm_i"], _ = settle_time(times_us, mode_i, supply_up, 0.02)
    settles["if_cm_q"], _ = settle_time(times_us, mode_q, supply_up, 0.02)
    print(f"final_supply_ma = {current_final * 1e3:.4f}")

    for node in IQ_WATCHED_NODES:
        node_times, node_values = node_record(directory, node)
        try:
            settle, _ = settle_time(node_times, node_values, supply_up, 0.0, band=NODE_BAND_V)
            print(f"settle_node_{node}_us = {settle:.3f}")
        except UnsettledError:
            print(f"note: {node} does not settle within {NODE_BAND_V * 1e3:g} mV in the record")

    for node in IQ_OUTPUT_NODES:
        node_times, node_values = node_record(directory, node)
        settles[node], _ = settle_time(node_times, node_values, supply_up, 0.0, band=OUTPUT_BAND_V)
    for name, settle in settles.items():
        print(f"settle_{name}_us = {settle:.3f}")
    name, time = last_settled(settles)
    print(f"note: {name} is the last to settle")
    print(f"settle_pair_us = {time:.3f}")


# QUADRATURE FIT
# The IF buffer's input high-pass (about 0.41 us) leaves a decaying term in every channel's window, whose
# size depends on the channel's start phase. The fit carries an offset, a ramp and a quadratic term beside
# the two quadratures, so that the decay does not leak into the tone.
def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small square system."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0.0:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def fit_tone(times, values, frequency):
    """Complex amplitude P of the tone at frequency, values ~ Re(P exp(j w t)), fitted by least squares
    with an offset, a ramp and a quadratic term. The record must hold at least one period."""
    if len(times) != len(values) or len(times) < 20:
        raise MeasureError("fit record too short")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise MeasureError("non-finite value in fit record")
    span = times[-1] - times[0]
    if span * frequency < 1.0 - 1e-9:
        raise MeasureError("fit record shorter than one period")
    middle = (times[0] + times[-1]) / 2
    omega = 2 * math.pi * frequency
    normal = [[0.0] * 5 for _ in range(5)]
    right = [0.0] * 5
    for time, value in zip(times, values):
        offset = 2 * (time - middle) / span
        basis = (math.cos(omega * time), math.sin(omega * time), 1.0, offset, offset * offset)
        for row in range(5):
            right[row] += basis[row] * value
            for column in range(5):
                normal[row][column] += basis[row] * basis[column]
    cosine, sine = solve(normal, right)[:2]
    return complex(cosine, -sine)


def window(times, values, start, stop):
    """The part of a record from start to stop, both included."""
    kept = [(time, value) for time, value in zip(times, values) if start - 1e-15 <= time <= stop + 1e-15]
    if not kept:
        raise MeasureError("no samples in the window")
    return [time for time, _ in kept], [value for _, value in kept]


def image_rejection_db(gain_ratio, phase_error_deg):
    """Image rejection of a pair whose Q path has gain_ratio and phase_error_deg against the ideal."""
    theta = math.radians(phase_error_deg)
    wanted = 1 + 2 * gain_ratio * math.cos(theta) + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * math.cos(theta) + gain_ratio ** 2
    # Floors keep an exact cancellation finite, so that it prints as a number.
    return 10 * math.log10(max(wanted, 1e-30) / max(image, 1e-30))


def quadrature_figures(phasor_i, phasor_q, source_amplitude):
    """Gains of both channels against the source, the gain imbalance, the signed phase of Q against
    I (wrapped to -180..180), its distance from +90 degrees and the image rejection."""
    if source_amplitude <= 0 or abs(phasor_i) == 0 or abs(phasor_q) == 0:
        raise MeasureError("zero amplitude in the quadrature figures")
    gain_i = 20 * math.log10(abs(phasor_i) / source_amplitude)
    gain_q = 20 * math.log10(abs(phasor_q) / source_amplitude)
    phase = math.degrees(cmath.phase(phasor_q / phasor_i))
    error = phase - 90.0
    if error <= -180.0:
        error += 360.0
    return {
        "cg_i_db": gain_i,
        "cg_q_db": gain_q,
        "cg_min_db": min(gain_i, gain_q),
        "gain_imbalance_db": abs(gain_q - gain_i),
        "q_phase_deg": phase,
        "phase_error_deg": abs(error),
        "image_rejection_db": image_rejection_db(abs(phasor_q) / abs(phasor_i), error),
    }


IF_FREQUENCY = 5e6


def post_iq(directory):
    figures = read_figures(os.path.join(directory, "run.log"))
    start_ns, stop_ns, source = need(figures, "window_start_ns", "window_stop_ns", "rf_source_v")
    times, in_phase, quadrature = read_table(os.path.join(directory, "iq_window.txt"), 3)
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    times_i, values_i = window(times, in_phase, start, stop)
    times_q, values_q = window(times, quadrature, start, stop)
    results = quadrature_figures(fit_tone(times_i, values_i, IF_FREQUENCY),
                                 fit_tone(times_q, values_q, IF_FREQUENCY), source)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


P1DB_LEVELS_DBM = (-40, -22, -18, -14)


def post_iq_p1db(directory):
    """Each channel's input 1 dB compression, every level's window read by the quadrature fit."""
    figures = read_figures(os.path.join(directory, "run.log"))
    start_ns, stop_ns = need(figures, "window_start_ns", "window_stop_ns")
    gains = {"i": [], "q": []}
    for level in P1DB_LEVELS_DBM:
        (source,) = need(figures, f"rf_source_v_m{-level}")
        times, in_phase, quadrature = read_table(os.path.join(directory, f"iq_m{-level}.txt"), 3)
        for core, values in (("i", in_phase), ("q", quadrature)):
            kept_times, kept_values = window(times, values, start_ns * 1e-9, stop_ns * 1e-9)
            gain = 20 * math.log10(abs(fit_tone(kept_times, kept_values, IF_FREQUENCY)) / source)
            print(f"gain_{core}_db_m{-level} = {gain:.4f}")
            gains[core].append(gain)
    for core in "iq":
        p1db, bounded = input_p1db(list(P1DB_LEVELS_DBM[1:]), gains[core][1:], gains[core][0])
        if not bounded:
            print(f"note: channel {core.upper()} compresses under 1 dB at -14 dBm, so its figure is a lower bound")
        print(f"ip1db_{core}_dbm = {p1db:.3f}")


# NOISE FIGURE ESTIMATE
BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 100.0


NOISE_LINE = re.compile(r"^onoise_(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_noise(path):
    """Device totals of an ngspice noise summary, in V/sqrt(Hz). A line whose name is another
    line's name plus a suffix (r1_thermal, ..._flicker) is one part of that device and is dropped."""
    values = read_pairs(path, NOISE_LINE, "noise summary")
    total = values.pop("spectrum", None)
    names = sorted(values)
    devices = {name: values[name] for name in names
               if not any(name.startswith(other + "_") for other in names if other != name)}
    if total is None or not devices:
        raise MeasureError(f"{path} holds no noise summary")
    return total, devices


def noise_figure(if_states, rf_states, gain_db, temperature_c, source_names):
    """Double-sideband noise factor estimate from time-invariant .noise runs at LO states.
    if_states: (total, devices) at the IF output at 5 MHz, one a state.
    rf_states: (total, devices) across the RF gates at 905 MHz, one a state.
    The RF-band noise at the gates converts like the source does, so it counts through the ratio of
    total to source noise there. The IF-band noise adds as it is, averaged in power over the states.
    Returns the noise figure in dB and each device's share of the IF-band noise."""
    if not if_states or len(if_states) != len(rf_states):
        raise MeasureError("noise states missing")
    kelvin = temperature_c + 273.15
    gain = 10 ** (gain_db / 20)
    source_at_if = 2 * gain ** 2 * BOLTZMANN * kelvin * SOURCE_RESISTANCE
    front_end = []
    for total, devices in rf_states:
        source = sum(devices.get(name, 0.0) ** 2 for name in source_names)
        if source <= 0:
            raise MeasureError("source resistors make no noise at the gates")
        front_end.append(total ** 2 / source)
    if_power = sum(total ** 2 for total, _ in if_states) / len(if_states)
    shares = {}
    for _, devices in if_states:
        for name, density in devices.items():
            shares[name] = shares.get(name, 0.0) + density ** 2 / len(if_states)
    factor = sum(front_end) / len(front_end) + if_power / source_at_if
    if if_power > 0:
        shares = {name: power / if_power for name, power in shares.items()}
    return 10 * math.log10(factor), shares


def post_noise(directory):
    figures = read_figures(os.path.join(directory, "run.log"))
    (gain_db,) = need(figures, "noise_cg_db")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    if_states, rf_states = [], []
    for state in range(6):
        if_states.append(read_noise(os.path.join(directory, f"noise_if_{state}")))
        rf_states.append(read_noise(os.path.join(directory, f"noise_rf_{state}")))
    figure, shares = noise_figure(if_states, rf_states, gain_db, temperature, ["rsrfp", "rsrfn"])
    print("note: estimate from .noise at six LO states, not a periodic noise analysis")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:12]:
        label = re.sub(r"[^A-Za-z0-9_]", "_", name)
        print(f"share_pct_{label} = {100 * share:.2f}")
    print(f"nf_dsb_db = {figure:.3f}")


def main(argv):
    steps = {"p1db": post_p1db, "cmloop": post_cmloop, "startup": post_startup, "noise": post_noise,
             "iq": post_iq, "iq_p1db": post_iq_p1db, "iq_cmloop": post_iq_cmloop,
             "iq_startup": post_iq_startup}
    if len(argv) != 2 or argv[1] not in steps:
        print("usage: measure.py " + "|".join(steps), file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        steps[argv[1]](directory)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
