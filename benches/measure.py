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


def post_cmloop(directory):
    margins = []
    for state in ("rest", "crest"):
        voltage = read_table(os.path.join(directory, f"loop_{state}_v.txt"), 5)
        current = read_table(os.path.join(directory, f"loop_{state}_i.txt"), 3)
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
        print(f"pm_{state}_deg = {margin:.2f}")
        print(f"fu_{state}_mhz = {crossing / 1e6:.3f}")
        print(f"loop_dc_{state} = {abs(gains[0]):.2f}")
        margins.append(margin)
    print(f"phase_margin_deg = {min(margins):.2f}")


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
    steps = {"p1db": post_p1db, "cmloop": post_cmloop, "startup": post_startup, "noise": post_noise}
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
