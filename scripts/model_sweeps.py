#!/usr/bin/env python3
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import model_bench as bench  # noqa: E402

PARAMETER = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+)$")
PARAMETER_NAMES = ("vdd_nominal", "rf_match_gain", "lo_match_gain", "gm_rest", "gm_x2", "gm_x4",
                   "gm3_rest", "gm3_x2", "gm3_x4", "if_resistance", "if_capacitance", "if_common_mode",
                   "buffer_gain", "out_common_mode", "com_per_x2", "leak_coupling", "supply_cm_gain",
                   "supply_cm_to_diff", "lo_bias", "lo_line_resistance", "lo_gate_resistance", "rf_bias",
                   "test_gain_rest", "test_gain_x2", "test_gain_x4")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = PARAMETER.match(line.strip())
            if match and match.group(1) in PARAMETER_NAMES:
                values[match.group(1).upper()] = float(match.group(2))
    missing = [name for name in PARAMETER_NAMES if name.upper() not in values]
    if missing:
        raise bench.BenchError("parameters missing from the model record: " + ", ".join(missing))
    return {name.upper(): values[name.upper()] for name in PARAMETER_NAMES}


def main(argv):
    if len(argv) != 2:
        print("usage: model_sweeps.py MODEL_RECORD", file=sys.stderr)
        return 2
    parameters = read_parameters(argv[1])
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    directory = os.path.join(root, "build", "model_sweeps")
    os.makedirs(directory, exist_ok=True)
    for name in os.listdir(directory):
        os.remove(os.path.join(directory, name))

    print(f"# Written by scripts/model_sweeps.py from the tt parameters in {argv[1]}.")
    print("# Every figure is from the real-number model in Icarus, not from transistors.")

    # ONE TONE, GAIN AND IF OUTPUT
    print("# one tone at 905 MHz, 0 dBm LO: rf_dbm cg_db if_out_dbv (differential amplitude)")
    for level_dbm in range(-40, -3, 2):
        level = bench.available_amplitude(level_dbm)
        times, diff, _, _ = bench.run_model(root, directory, parameters, "sweep_tone",
                                            [f"rf_amplitude={level}", "stop_ns=600"])
        output = bench.tone(times, diff, 5e6, 400e-9, 600e-9)
        print(f"tone {level_dbm} {20 * math.log10(output / level):.3f} {20 * math.log10(output):.3f}")

    # TWO TONES, 905 AND 906 MHZ
    print("# two tones at 905 and 906 MHz: rf_dbm_each fundamental_dbv im3_dbv (5 and 4 MHz)")
    for level_dbm in range(-40, -9, 3):
        level = bench.available_amplitude(level_dbm)
        times, diff, _, _ = bench.run_model(root, directory, parameters, "sweep_two_tone",
                                            [f"rf_amplitude={level}", "rf_frequency_2=906e6", "stop_ns=1200"])
        fundamental = bench.tone(times, diff, 5e6, 200e-9, 1200e-9)
        product = bench.tone(times, diff, 4e6, 200e-9, 1200e-9)
        print(f"two_tone {level_dbm} {20 * math.log10(fundamental):.3f} {20 * math.log10(product):.3f}")

    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (bench.BenchError, OSError, ValueError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        sys.exit(1)
