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
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf))(?:\s|$)", re.IGNORECASE)


class CrossingError(Exception):
    pass


# FIGURES OF ONE RUN
def parse_log(text):
    """Every 'name = number' line of a run or post log. A name printed more than once keeps
    every value, as each printed value is judged."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_run(folder, bench, corner):
    """Figures that the deck and its post step printed in one run folder of signoff sim."""
    run = os.path.join(folder, "spec", bench, corner)
    logs = [os.path.join(run, name) for name in ("run.log", "post.log") if os.path.isfile(os.path.join(run, name))]
    if not logs:
        raise CrossingError(f"{bench} has no run log at {corner} ({run})")
    figures = {}
    for log in logs:
        with open(log, errors="replace") as handle:
            for name, values in parse_log(handle.read()).items():
                figures.setdefault(name, []).extend(values)
    if not figures:
        raise CrossingError(f"{bench} printed no figure at {corner}")
    return figures


# ROWS
# A row given for named corners only (power at tt, leakage at tt) is not judged at a crossing.
def read_rows(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if not row.get("stretch") and "corners" not in row]
    if not rows:
        raise CrossingError(f"no binding rows in {path}")
    return rows


def project_rows(folder):
    """The binding rows of every configuration in signoff/ other than the locked files."""
    rows = []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".toml") and not name.endswith(".limits.toml"):
            try:
                rows += read_rows(os.path.join(folder, name))
            except CrossingError:
                continue
    return rows


def judge(rows, bench, figures):
    """(row, worst value, limit text, met) for every binding row read from this bench.
    Every printed value must hold. A row whose figure the run did not print, or printed
    as nan, counts as missed."""
    verdicts = []
    for row in rows:
        row_bench, _, name = row["figure"].partition(".")
        if row_bench != bench:
            continue
        values = figures.get(name) or [math.nan]
        met = all(math.isfinite(value) for value in values)
        worst = values[0]
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']}")
            met = met and min(values) >= row["min"]
            worst = min(values)
        if "max" in row:
            parts.append(f"at most {row['max']}")
            met = met and max(values) <= row["max"]
            if "min" not in row or max(values) - row["max"] > row["min"] - min(values):
                worst = max(values)
        verdicts.append((row["name"], worst, ", ".join(parts), met))
    return verdicts


# ONE SIMULATION
def simulate(bench, corner, rerun=True):
    out = os.path.join(ROOT, "build", "crossings", corner, bench)
    if rerun:
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out],
                       cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return read_run(out, bench, corner)


def main(argv):
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = read_rows(os.path.join(ROOT, LIMITS)) + project_rows(os.path.join(ROOT, "signoff"))
    jobs = [(bench, corner) for corner in corners for bench in benches]
    # --read takes the figures of the last runs in build/crossings without simulating again.
    rerun = "--read" not in argv
    numbers = [int(arg) for arg in argv[1:] if arg.isdigit()]
    workers = numbers[0] if numbers else 3

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(simulate, *job, rerun) for job in jobs}
    lines = ["# Written by scripts/crossings.py (make crossings). Block benches at the crossings, drawn blocks extracted, through `signoff sim scripts/crossings.toml BENCH --corner CORNER`.",
             "# Rows are the binding rows of the specification and the project's own rows that each bench carries, except rows given for named corners; every other figure is recorded as printed."]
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
        lines.append(f"{corner} {bench}: " + " ".join(
            f"{name}=" + "/".join(f"{value:.5g}" for value in values) for name, values in figures.items()))
    lines.append(f"# {failures} missed or failed")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
