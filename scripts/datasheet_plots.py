#!/usr/bin/env python3
import csv
import math
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)(?=[,\s]|$)")


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            for name, number in FIGURE.findall(line):
                values[name] = float(number)
    return values


def rows(path, tag):
    table = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == tag:
                table.append([float(word) for word in words[1:]])
    if not table:
        raise SystemExit(f"datasheet_plots: no '{tag}' rows in {path}")
    return table


def need(values, name, path):
    if name not in values:
        raise SystemExit(f"datasheet_plots: {name} missing from {path}")
    return values[name]


def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)


def compression(sweeps, p1db_record, output):
    tone = rows(sweeps, "tone")
    levels = [row[0] for row in tone]
    gains = [row[1] for row in tone]
    outputs = [row[2] for row in tone]
    transistor = figures(p1db_record)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axis.plot(levels, gains, "b-", label="conversion gain, model")
    points = [(-40, need(transistor, "gain_db_m40", p1db_record))]
    points += [(-level, transistor[f"gain_db_m{level}"]) for level in (22, 18, 14) if f"gain_db_m{level}" in transistor]
    axis.plot([p[0] for p in points], [p[1] for p in points], "bo", label="conversion gain, extracted (p1db bench)")
    p1db = need(transistor, "ip1db_dbm", p1db_record)
    axis.axvline(p1db, color="gray", linestyle="--", label=f"input P1dB {p1db:.1f} dBm, extracted")
    style(axis, "RF input power (dBm)", "conversion gain (dB)")
    right = axis.twinx()
    right.plot(levels, outputs, "r-", label="IF output, model")
    right.set_ylabel("IF output amplitude (dBV)")
    lines = axis.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    labels = axis.get_legend_handles_labels()[1] + right.get_legend_handles_labels()[1]
    axis.legend(lines, labels, fontsize=7, loc="lower left")
    axis.set_title("Compression at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def two_tone(sweeps, two_tone_record, output):
    table = rows(sweeps, "two_tone")
    levels = [row[0] for row in table]
    transistor = figures(two_tone_record)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axis.plot(levels, [row[1] for row in table], "b-", label="fundamental (5 MHz), model")
    axis.plot(levels, [row[2] for row in table], "r-", label="third order (4 MHz), model")
    fundamental = 20 * math.log10(need(transistor, "tone_mhz_5", two_tone_record))
    product = 20 * math.log10(need(transistor, "tone_mhz_4", two_tone_record))
    axis.plot([-30], [fundamental], "bo", label="fundamental, extracted")
    axis.plot([-30], [product], "ro", label="third order, extracted")
    style(axis, "RF input power of each tone (dBm)", "IF output amplitude (dBV)")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Two tones at 905 and 906 MHz, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def lo_power(record, output):
    points = []
    with open(record) as handle:
        lines = handle.read().splitlines()
    if "row,where,value,unit,netlist" not in lines:
        raise SystemExit(f"datasheet_plots: no values table in {record}")
    table = lines[lines.index("row,where,value,unit,netlist"):]
    for entry in csv.DictReader(line for line in table if "," in line):
        match = re.search(r"plo=(-?[0-9.]+)", entry.get("where", ""))
        if match and entry.get("row") == "conversion_gain":
            points.append((float(match.group(1)), float(entry["value"])))
    if len(points) < 3:
        raise SystemExit(f"datasheet_plots: too few LO levels in {record}")
    points.sort()
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.plot([p[0] for p in points], [p[1] for p in points], "bo-", label="extracted blocks, conv bench")
    axis.axhline(4.0, color="gray", linestyle="--", label="specification, at least 4 dB")
    style(axis, "LO power (dBm)", "conversion gain (dB)")
    axis.legend(fontsize=7)
    axis.set_title("Conversion gain against LO power, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) != 6:
        print("usage: datasheet_plots.py SWEEPS P1DB TWO_TONE LO_POWER OUTPUT_DIR", file=sys.stderr)
        return 2
    sweeps, p1db_record, two_tone_record, lo_record, directory = argv[1:]
    compression(sweeps, p1db_record, f"{directory}/compression_tt.png")
    two_tone(sweeps, two_tone_record, f"{directory}/two_tone_tt.png")
    lo_power(lo_record, f"{directory}/lo_power_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
