#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "scripts/crossings.toml"
LIMITS = "signoff/field_doubler.limits.toml"
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+|nan|inf)")


class CrossingError(Exception):
    pass


# FIGURES OF ONE RUN
def parse_line(text, bench, corner):
    """Figures of the 'BENCH CORNER: name=value, ...' line that signoff sim prints."""
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if not lines:
        raise CrossingError(f"{bench} gave no figures at {corner}")
    figures = {}
    for name, value in FIGURE.findall(lines[0][len(head):]):
        figures[name] = float(value)
    if not figures:
        raise CrossingError(f"{bench} at {corner}: unparsed line {lines[0]!r}")
    return figures


# LOCKED ROWS
def read_rows(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if not row.get("stretch")]
    if not rows:
        raise CrossingError(f"no binding rows in {path}")
    return rows


def judge(rows, bench, figures):
    """(row, value, limit text, met) for every binding row read from this bench.
    A row whose figure the run did not print, or printed as nan, counts as missed."""
    verdicts = []
    for row in rows:
        row_bench, _, name = row["figure"].partition(".")
        if row_bench != bench:
            continue
        value = figures.get(name, math.nan)
        met = math.isfinite(value)
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']}")
            met = met and value >= row["min"]
        if "max" in row:
            parts.append(f"at most {row['max']}")
            met = met and value <= row["max"]
        verdicts.append((row["name"], value, ", ".join(parts), met))
    return verdicts


# ONE SIMULATION
def simulate(bench, corner):
    out = os.path.join("build", "crossings", corner, bench)
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return parse_line(result.stdout + result.stderr, bench, corner)


def main(argv):
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = read_rows(os.path.join(ROOT, LIMITS))
    jobs = [(bench, corner) for corner in corners for bench in benches]
    workers = int(argv[1]) if len(argv) > 1 else 3

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(simulate, *job) for job in jobs}
    lines = ["# Block benches at the crossings, schematic, through `signoff sim scripts/crossings.toml BENCH --corner CORNER`.",
             "# Rows are the binding rows of the specification that each bench carries; every other figure is recorded as printed."]
    failures = 0
    for bench, corner in jobs:
        try:
            figures = futures[(bench, corner)].result()
        except (CrossingError, subprocess.TimeoutExpired) as error:
            lines.append(f"{corner} {bench}: FAILED TO RUN: {error}")
            failures += 1
            continue
        for row, value, limit, met in judge(rows, bench, figures):
            lines.append(f"{corner} {bench}: row {row} {'met' if met else 'MISSED'}: {value:.4g} ({limit})")
            failures += 0 if met else 1
        lines.append(f"{corner} {bench}: " + " ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    lines.append(f"# {failures} missed or failed")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
