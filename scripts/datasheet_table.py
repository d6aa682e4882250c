#!/usr/bin/env python3
import csv
import sys
import tomllib

# A table's name picks its pair of markers in the datasheet: "figures" for the single mixer, "pair" for the I/Q pair.
def markers(name):
    return (f"<!-- {name} table, written by scripts/datasheet_table.py -->", f"<!-- end of {name} table -->")


CORNERS = ("tt", "slow_cold", "fast_hot")

# SOURCE OF EACH BENCH'S FIGURES
SOURCES = {
    "model": "model, parameters from the extracted blocks",
    "ctrl_tb": "RTL and model in Icarus",
    "ctrl_flow": "routed netlist, OpenROAD",
    "core": "extracted core alone",
    "input_rf": "extracted block alone",
    "input_lo": "extracted block alone",
    "blk_trim": "extracted block alone",
    "blk_ifbuf": "extracted block alone",
    "blk_bias_drop": "extracted block alone",
    "blk_testsw": "extracted block alone",
}
EXTRACTED = "extracted blocks, schematic top with wire loads"


def limits(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def values(path):
    table = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            table.setdefault(entry["row"], []).append((corner, float(entry["value"]), entry["unit"]))
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row, entries):
    """Worst value in the row's sense: least against a min, greatest against a lone max."""
    numbers = [value for _, value, _ in entries]
    return min(numbers) if "min" in row else max(numbers)


def table(specification, measured, run):
    lines = ["| row | bench | limit | tt | slow_cold | fast_hot | min | max | unit | source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, row in specification.items():
        bench = row["figure"].split(".")[0]
        entries = measured.get(name)
        if not entries:
            lines.append(f"| {name} | {bench} | {limit_text(row)} | not measured in {run} | | | | | {row.get('unit', '')} | |")
            continue
        cells = []
        for corner in CORNERS:
            here = [entry for entry in entries if entry[0] == corner]
            cells.append(f"{worst(row, here):.4g}" if here else "")
        numbers = [value for _, value, _ in entries]
        unit = entries[0][2] or row.get("unit", "")
        source = SOURCES.get(bench, EXTRACTED)
        lines.append(f"| {name} | {bench} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {min(numbers):.4g} | {max(numbers):.4g} | {unit} | {source} |")
    return lines


def main(argv):
    name = "figures"
    if len(argv) > 2 and argv[1] == "--table":
        name, argv = argv[2], argv[:1] + argv[3:]
    if len(argv) < 5 or len(argv) % 2 == 0:
        print("usage: datasheet_table.py [--table NAME] DATASHEET RUN LIMITS VALUES [LIMITS VALUES ...]", file=sys.stderr)
        return 2
    begin, end = markers(name)
    datasheet, run = argv[1], argv[2]
    lines = []
    for index in range(3, len(argv), 2):
        lines += table(limits(argv[index].split(",")), values(argv[index + 1]), run)
        lines.append("")
    with open(datasheet) as handle:
        text = handle.read()
    if begin not in text or end not in text:
        print(f"datasheet_table: markers missing from {datasheet}", file=sys.stderr)
        return 1
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(datasheet, "w") as handle:
        handle.write(head + begin + "\n" + "\n".join(lines) + end + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
